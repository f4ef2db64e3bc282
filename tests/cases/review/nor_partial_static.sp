* NOR-type receiver static current with one input at VDDL
.options gmin=1e-15 abstol=1e-15

* two series hvt pull-ups sized as wg_rxinv_1's
.subckt review_nor2 a b y vdd
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
xpb y b mid vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.75
xna y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xnb y b 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends

* both inputs at VDDL, then one at a time
vboth sboth 0 {vdd}
xboth l l yboth sboth review_nor2
va sa 0 {vdd}
xa l 0 ya sa review_nor2
vb sb 0 {vdd}
xb 0 l yb sb review_nor2
vl l 0 {vddl}

.control
op
let both = -i(vboth) * 1e9
let only_a = -i(va) * 1e9
let only_b = -i(vb) * 1e9
let per_input_both = both / 2
echo "idd_both_na = $&both"
echo "idd_per_input_both_na = $&per_input_both"
echo "idd_only_a_na = $&only_a"
echo "idd_only_b_na = $&only_b"
.endc
.end
