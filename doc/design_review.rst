Design review findings
======================

These tables follow every finding of the review of the architecture plan (codes R1 to R7), every case of the second review of the plan (codes C1 and C2), every finding of the review of the first cell (codes F1 to F5) and every finding of the third review of the plan (codes M1 to M6 and D1 to D5), and every finding of the review repairs that followed it (codes M7 and M8), of the first clock gate (codes G1 to G3), of the energy window (code E1) and of the clock gate's documents (code W1), with the test or run that covers each. A finding whose part is not built yet names the row of ``signoff/pending`` that keeps it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - code
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Characterisation of 9 cells at 2 corners with 5 by 5 tables and bisected setup and hold counted at 50 to 100 minutes on 2 cores against a 12-minute share.
     - blocker
     - 3 by 3 constraint tables, a seeded secant search, one ngspice process per cell and corner, a 10 ps step cap, and a 20-minute share.
     - The characteriser (``python -m wadegate.characterise``, ``make lib``) runs one ngspice process for each cell and corner, with two workers by default, and caps the step at 10 ps, which ``tests/test_characterise_sim.py`` holds to within 1% of a 1 ps run at one grid point of each edge. A latch keeps its one ngspice process open and finds each setup, hold and pulse width to 1 ps from the neighbouring grid point's answer, in about five runs (830 search runs at tt for 171 points). Constraint tables are 3 GATE slews by 7 data slews on receiver pins, as C2 asks. On two cores ``make lib`` took 312.6 s for wg_rxinv_1, wg_rxnor2_1 and wg_dlrx2_1 at both corners, of which the latch took 244.6 s at tt and 307.8 s at ss (commit b964587, page Run times). That projects to about 21 minutes for the nine cells, just over the 20-minute share, so the searches must get cheaper before the clock gates are added. With word 0's latches the block's flow took 85.5 s on two cores against its 5 minutes, and the whole CI run 973 s against 60 minutes (commits e99ec93 and 5d7c8d2, page Run times).
   * - R2
     - A step-down VDDLLIMIT search takes about 50 runs at tt and 36 at ss for each cell.
     - serious
     - Bisection on the 10 mV grid between 0.30 V and the stated VDDL, then one run 10 mV below the result.
     - The ``limit_rxinv_1`` bench (8 runs a corner) and its unit tests of the search (a limit at each end of the range, a non-monotonic case, a failed or garbled simulation, the run count), and its comparison with a DC transfer sweep of the extracted netlist.
   * - R3
     - A 5 by 5 delay grid interpolates 9.2% off at a receiver's bend.
     - serious
     - 7 by 7 delay and slew tables.
     - Every delay and slew table in ``lib/`` is 7 by 7. signoff's arcs check passes for both cells at both corners, at a grid point and at the sharpest bends (58 of 58 items, sign-off run of commit b5abf4e). ``tests/test_characterise_sim.py`` simulates wg_rxinv_1 at tt, at a 1 ps step, at every slew midpoint of the light-load midpoint, which takes in both sides of the sharpest bend of the rise delay, and the interpolated table holds each to 5% or 2 ps. The worst was the rise delay at 1.075 ns, 528.6 ps against 544.6 ps simulated (2.9%).
   * - R4
     - The block flow buffers every VDDL port and may swap cells.
     - serious
     - ``DONT_BUFFER_PORTS = 1``, ``set_dont_touch``, a footprint per cell and an own check of the VDDL nets.
     - Each cell's Liberty carries a cell_footprint of its own name, so no repair step can swap it for another. The block's configuration sets ``DONT_BUFFER_PORTS = 1``, marks every wade-gate instance and VDDL port net ``set_dont_touch`` before the first repair step, and lists the wade-gate cells as don't-use (page Latch array block). ``make vddl-nets`` reads the routed database and passes only when every VDDL port net reaches receiver pins alone, which ``tests/test_vddl_nets.py`` tests with a kit buffer on either of two ports, a receiver's output, a feed-through, a floating port, a missing port, an unknown cell and garbled inputs. The fault ``vddl_port_buffer`` puts a kit buffer on ``RA[0]``, and the check fails on it in signoff's faults check. The routed decoder passes the check (commit bb52f21, ``make block`` and ``make vddl-nets``). Word 0's four wg_dlrx2_1 joined the block with their write data ``WD[7:0]`` in ``block/vddl_ports``, and the check passes on them too. Clock tree synthesis must cut the latches' GATE net, which a ``dont_touch`` instance refuses, so ``flow/cts_pre.tcl`` clears ``dont_touch`` on the latches for that step alone and ``flow/cts_post.tcl`` sets it again, while the VDDL nets keep theirs. Word 0's clock gate wg_icgrx_1 keeps ``dont_touch`` through clock tree synthesis, because ``flow/cts_pre.tcl`` now clears it only on cells with a register clock pin, and ``tests/test_flow_config.py`` holds that on a placed case. Its enable port ``WE0`` is in ``block/vddl_ports`` and reaches only the clock gate's GATE. The other words and their clock gates join with their cells (``block:latch_array``).
   * - R5
     - The static bound held only at exactly VDDH - 0.6 V.
     - serious
     - Both static figures, at VDDL and at 0.95 VDDL, are specification rows, and the pull-up is sized from the device-bin table.
     - The four static rows of wg_rxinv_1 in ``signoff run``, the comparison of the static bench, which takes a DC operating point of each held state after a 20 ns history, with a 1 ms transient hold of one wg_dlrx2_1 state (``tests/test_bench_crosscheck.py``, 0.11304 against 0.11305 nA at tt), the page Receiver device bins and the fault ``pullup_pfet_01v8``, which fails the tt row at 0.95 VDDL (``rxinv_1_static_low_tt``). With the 0.75 um channel a pfet_01v8 pull-up draws about 0.52 nA at tt with its gate at VDDL, inside the 1 nA bound, and 1.48 nA at 0.95 VDDL, which the row catches.
   * - R6
     - Subtracting the load's CV\ :sup:`2` on falling arcs makes rise-plus-fall energy negative.
     - minor
     - Subtract C VDDH\ :sup:`2` only on arcs whose output rises.
     - The characteriser subtracts C VDDH\ :sup:`2` only where the output rises. ``tests/test_characterise.py`` holds the energy of one edge to a hand figure (1 fC beyond the load's charge gives 1.8 fJ on a rising output and 1 fC gives 1.8 fJ on a falling one). ``tests/test_characterise_sim.py`` checks at tt that 19.5 fF more load moves wg_rxinv_1's rise and fall energy by less than a tenth of its C V\ :sup:`2` (63.2 fJ). They moved by 0.45 fJ and 0.66 fJ. signoff's arcs check compares each cell's rise plus fall energy with its own simulation and passes.
   * - R7
     - Half the shifter-path energy is out of reach for a closed clock gate.
     - minor
     - The half-energy stretch applies to data and enable transitions, and a clock gate's closed-gate energy per clock is held to the kit's dlclkp.
     - The closed-gate energy of wg_icgrx_1 is 0.339 of the kit's dlclkp_1 (row G3). The comparison through the project's own shifter stays open for the study (``study:energy``).
   * - C1
     - A NOR with A at VDDL and B at 0 draws current through one partly-on pull-up while the row holds both inputs at VDDL. The case holds. A NOR with two series pull-ups sized as wg_rxinv_1's draws 0.0066 nA per input at tt with both inputs at VDDL, and 0.025 nA with one input at VDDL and the other at 0, nearly four times as much per input (commit 839ac35, ``pytest -s tests/test_review_cases.py``). At that size both figures are far inside the 1 nA bound.
     - serious
     - The static bench also applies every set of receiver inputs at VDDL with the rest at 0, and prints the worst current per input at VDDL.
     - The rows ``rxnor2_1_static_part_*`` pass at both corners. Per input, wg_rxnor2_1 draws 0.025 nA at tt and 0.433 nA at ss with one input at VDDL, and 0.116 nA and 1.104 nA at 0.95 VDDL, nearly four times what it draws per input with both inputs held (sign-off run of commit b5abf4e). ``tests/test_review_cases.py`` keeps the case.
   * - C2
     - Three-point setup and hold tables interpolate across the receiver's bend. The bend is there. At tt with 2.3 fF on Y, wg_rxinv_1's rise delay is 352.8 ps with a 200 ps input ramp, where a straight line between the 10 ps and 500 ps ramps gives 361.4 ps, and its fall delay is 105.2 ps against 101.2 ps (commit 839ac35, ``pytest -s tests/test_review_cases.py``). A setup or hold table built on three slews would carry such an error with one sign or the other.
     - serious
     - Setup, hold and clock-gating tables of receiver pins get the seven data slews of the delay tables, with a direct simulation between grid slews.
     - Every setup and hold table of wg_dlrx2_1's D0 and D1 takes the seven data slews of the delay tables by three GATE slews, in both committed Liberty files. ``tests/test_characterise_latch_sim.py`` searches the setup of D0 directly on the extracted netlist at a GATE slew of 0.5 ns and a D slew of 0.4665 ns, half way between two grid slews and across the receiver's bend, and holds the table's interpolation to 5% or 10 ps. The table gave 259.5 ps against 264 ps simulated for a rising D, and 147.5 ps against 147 ps for a falling one (commit 98e5a44, ``pytest -s -m sim tests/test_characterise_latch_sim.py``). signoff's arcs check passes every setup, hold and pulse-width item of the cell at both corners: the cell works at each value and is disturbed 30% short of it (sign-off run of the CI at commit 5d7c8d2). ``tests/test_review_cases.py`` keeps the ramp sweep.

Review of the first cell
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - code
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The .mag view used the device types nmos and pmoshvt, from which Magic writes no areaid.standardc (81/4).
     - minor
     - The writer uses the kit's standard-cell types scnmos, scpmos and scpmoshvt.
     - ``tests/test_magic_gds.py`` compares 81/4 between the GDS that Magic writes from the .mag and the gdstk GDS, for both cells. With the old types it fails with 5.0048 um\ :sup:`2` of areaid.standardc missing on wg_rxinv_1.
   * - F2
     - The comment on the benches' gmin gave 9.6 pA for wg_rxinv_1 at tt, where the cell draws about 25 pA.
     - minor
     - The comment gives the figures of a run of the static bench on the extracted netlist at tt. The default gmin adds 1.8 pA to 25.4 pA.
     - The comment itself, with the numbers of that run. No test reads it.
   * - F3
     - The VDDLLIMIT bench's 2.3 fF load could be doubled with no test failing.
     - minor
     - The load is held to the kit's inv_1 input capacitance.
     - ``tests/test_vddl_limit.py`` reads 2.302 fF from the kit's tt Liberty and holds the load within 5% of it. The doubled load fails it.
   * - F4
     - ``Case.describe()``, which names the worst state in the static bench's output, could return None or drop the other inputs with no test failing.
     - minor
     - Tests of its exact text.
     - ``tests/test_static.py`` checks the text for a case with a full-swing input and one without, and the worst-case lines that the bench prints. Each mutant fails them.
   * - F5
     - The rxinv generator refused every pull-up length from 0.35 to 0.55 um, inside the range of the device-bin table.
     - serious
     - The input contact takes the position nearest the gate whose li1 landing still covers a track when no track fits under the gate.
     - ``tests/test_template.py`` draws both receiver families at every length from 0.35 to 1.0 um in 5 nm steps and at seven lengths with the full geometry checks. The old rule fails the sweep. A one-off DRC run of 128 generated variants between kit tap cells, with a script that is not in the repository, found no error in KLayout or Magic. signoff's DRC judges the two cells of the library.

Third review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - code
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - Setup and hold were one capture boundary. At every grid point hold was minus setup, a window of 2 to 5 ps (tt, D0 rising, fastest D: setup 208, 51 and -162 ps and hold -207, -50 and 163 ps at the three GATE slews), where the kit's dlxtp_1, characterised with a 10% push-out, has 9 to 39 ps.
     - serious
     - The kit's criterion, which the Liberty now states as ``violation_delay_degrade_pct : 10`` on every setup, hold and minimum-pulse group. Setup is the latest D edge before GATE falls at which the D-to-Q delay grows by at most 10% over that of an early D (GATE held high), and hold the earliest D edge after GATE falls at which the stored Q moves by at most 10% of VDDH. The minimum GATE pulse is the narrowest one whose GATE-to-Q delay grows by at most 10% over that of a GATE that stays open.
     - ``tests/test_characterise_latch.py`` reads both committed Liberty files and holds setup plus hold to at least 5 ps at every grid point of D0 and D1. The windows were 6 to 151 ps at tt and 15 to 174 ps at ss (commit a480207). With the 1.25 um receiver pull-up they are 4 to 149 ps at tt and 13 to 170 ps at ss (views of commit 31fcd26). The one point under 5 ps, a falling D0 at tt at the fastest GATE and slowest D slew (setup 1042 ps, hold -1038 ps), stands in the test as a listed miss: the test fails on any other point under 5 ps, and on this one once it clears. The same file tries each criterion just inside and just past its 10% limit, and a window check with a point 0.1 ps short. ``tests/test_characterise_latch_sim.py`` searches setup and hold of D0 directly on the extracted netlist, with decks of its own, at a GATE slew of 0.5 ns and a D slew of 0.4665 ns, half way between two grid slews. The tables gave 281.0 ps against 284 ps simulated for the setup of a rising D, 153.0 against 153 ps for a falling one, and -251.5 against -260 ps and -144.5 against -146 ps for the holds (``pytest -s -m sim tests/test_characterise_latch_sim.py`` on the views of commit a1e4baf, the same constraint tables as a480207). signoff's arcs check passes every setup, hold and pulse-width item of the cell at both corners (sign-off run of the CI at commit a480207). The page The kit's latch under the project's search runs the same search on the kit's dlxtp_1. At tt its windows come within 4 ps of the kit Liberty's for a falling D and within 8 ps for a rising D up to a GATE slew of 0.5 ns, and are 33 to 44 ps wider for a rising D at 1.5 ns (``make kit-latch`` at commit fb36914).
   * - M2
     - One load index for the whole library, 0.5 fF to 20 fF, held Q0 and Q1 of wg_dlrx2_1 to a max_capacitance of 20 fF, the end of that index, although their output stage is the kit dlxtp_1's, which states 160 fF.
     - serious
     - Each cell gets its own load index at each corner, 7 loads in equal ratios from 0.5 fF to 1.1 times the load at which its slowest output transition reaches 1.5 ns. A probe at the slowest input slew finds that load to 2% before the grid is run. max_capacitance is read off the tables and must lie inside the index, and the characteriser and the Liberty writer both stop with an error that names the cell when it does not.
     - ``tests/test_load_index.py`` tests the probe's search (a transition just under and just past 1.5 ns, one that never grows or levels off, a failed run, a garbled answer, the run count) and the refusal of an output whose index ends before its max_capacitance. ``tests/test_characterise.py`` and ``tests/test_characterise_latch.py`` run the probe through stand-in sessions, with the slower output edge in both orders, and hold the writer to each table's own index. ``tests/test_characterise_sim.py`` sets the probe's 15.17 fF for wg_rxinv_1 at tt against a direct simulation at a 1 ps step, which gave 1.4999 ns there. In the committed Liberty (commit a480207) max_capacitance is 141.5 fF on Q0 and Q1 at tt and 103.1 fF at ss, 15.1 and 9.2 fF on wg_rxinv_1's Y and 6.0 and 3.1 fF on wg_rxnor2_1's Y. The kit's dlxtp_1, run through the same probe on the same models (``make kit-latch``), reaches 1.5 ns at 141.6 fF at tt, so the 160 fF of the kit's Liberty comes from its own models and tools, not from a weaker output stage here.
   * - M3
     - wg_dlrx2_1 cost 210 s at tt and 269 s at ss on one worker (CI of dcd20c6), and six more sequential cells at that cost would have brought the CI on two cores to about 55 of its 60 minutes.
     - serious
     - Cases that need the same transient share it. Table runs step at a tenth of the output transition that the probe predicts at their load, between 10 and 25 ps, with each input ramp cut into quarters where the step could cross it in fewer steps, and end four predicted output transitions past 1 ns. Quiet edges run every side state at the middle slew and every slew only in the costliest. The probe aims just past its crossing and keeps the slower level of the other bit after its first run. A later bit's searches start from the first bit's answers, setup rows scale the row above, and hold follows the trend of the window. Search runs step at 20 ps and end a quarter of the settle time after the latest crossing that the criterion allows.
     - Page Run times, section Half the cost per latch: at commit 8bb38d6 the latch takes 935,077 ngspice iterations at tt and 1,026,140 at ss against 2,275,110 and 2,651,023 at 4092041 (41% and 39%). On one core (``taskset -c 0``, one run at a time, interleaved with the old code) the wall times were 97.8, 116.6 and 112.8 s at tt and 105.6, 113.1 and 134.5 s at ss, against 247.6 and 273.9 s for the old code in the same series, so the medians are 46% and 41% of the old code's and 54% and 42% of the third review's 210 and 269 s. The half-cost line of 105 s at tt was met in one run of three. The machine ran the old code up to 18% slower than the 210 s of dcd20c6. The figures stayed within 0.52% (delays), 3.3% (transitions), 1.65% (energies) and 2 ps (setup, hold, pulse width) of 4092041's Liberty, and ``tests/test_characterise_latch_sim.py`` holds the heaviest-load point and the setups and holds between grid slews to direct runs at a 1 ps step. ``tests/test_characterise_latch.py`` tests each rule: the step just inside and past its limits, the ramp cut, the tail, shared transients, the quiet survey with the costlier side in both orders, the seeds, the race and pulse ends and the probe's level kept in both orders.
   * - M5
     - Eight of 30 mutants of the characteriser and the VDDL-net check (a draw of seed 20261220 at commit dcd20c6) were caught only because ``make lib`` crashed after up to 200 s: ``deck()`` with its port check negated, ``characterise()`` without its start time or with the leakage step's session and run folder swapped, ``pulse_passes()`` without its label or its stored-state set-up, ``timing()`` without its case list, the pulse-width loop without its first seed, and ``cases()`` without the state before each case. A ninth, the Liberty writer without its indentation step, passed everything, because the rebuilt check compares entries and not whitespace.
     - minor
     - Unit tests of the latch characteriser's own sequence, with stand-in ngspice sessions and figures, and an exact test of the writer's indentation.
     - ``tests/test_characterise_latch.py``: the instance line that ``deck()`` builds for a netlist it accepts and its refusal of a missing or extra port, the 24 cases of wg_dlrx2_1 and the distinct cases of a one-bit latch, the side states that ``timing()`` surveys and picks and its quiet edges, a pulse trial that stores the old level before GATE opens and passes just inside 10% and fails just past it, the first pulse search at 100 ps with a 16 ps step, and a whole ``characterise()`` that hands the leakage step its session and run folder. ``tests/test_characterise.py`` compares a small nested Liberty text exactly. Each of the nine mutants, applied to a copy of commit 8bb38d6 (m21 and m26 as the same one-line change where their lines now stand), fails at least one of these tests with ``pytest -m "not sim" tests/test_characterise_latch.py tests/test_characterise.py`` (1 to 12 failures each). A second draw, of 25 value mutants of the benches and the gate characteriser (seed 20261221), left three finds, each now covered: femto-scale ``pytest.approx`` comparisons that passed a value 1000 times off (now in the figure's own unit, each with a case 1000 times off that must fail), an 11% move of wg_rxinv_1's fastest-slew fall energy when the edge started 0.1 ns later (the gate characteriser now steps at most a fifth of the input ramp, and ``tests/test_step_cap_sim.py`` holds every energy entry to 2% when the edge start moves), and the static bench's settling windows (``tests/test_static.py`` pins both windows and the run's end).
   * - M4
     - At fs 100 C with VDDL 5% low the three cells leaked 10.2 to 10.8 nA per input, over the hot bound of 10 nA (wg_rxinv_1 10.30 nA, wg_rxnor2_1 10.23 nA per input with one input low, wg_dlrx2_1 21.18 nA for two inputs and 10.82 nA for one, signoff's spec run at dcd20c6 with the new lock).
     - serious
     - The fast-pFET corner fs_100C_1v80 is in the locked specification, and the device-bin sweep now runs it at the specification's 1.80 V and 1.20 V and holds every pull-up there to half the bound at 0.95 VDDL. The pull-up is chosen at the narrowest qualifying width by the ratio of its on-current at ss to its leakage at fs, and came out as pfet_01v8_hvt W 0.42 L 1.25 (ratio 2600, within 5% of the best at that width, 2690 for L 2.0) in all three cells. At W 0.42 the next shorter length, L 1.0, leaks 6.10 nA at fs at 0.95 VDDL, over half the bound, so the margin rule and the ratio rule agree on L 1.25 here.
     - The fs rows in signoff's spec check, all passing in the sign-off run of commit 515fab8 (``signoff run signoff/wg.toml``): at 0.95 VDDL wg_rxinv_1 draws 4.78 nA, wg_rxnor2_1 2.68 nA with both inputs low and 4.76 nA with one, and wg_dlrx2_1 9.97 nA for both D (bound 20) and 5.22 nA for one, the last two about half their bound. VDDLLIMIT at fs is 0.70, 0.71 and 0.70 V, each 0.49 to 0.50 V under VDDL. The four fs rows are gone from ``signoff/pending``. ``tests/test_devbin.py`` tests the new rule (the fs margin just inside and past half the bound, the ratio just inside and past 95% of the best, the narrowest width, least area and equal areas in both orders, a missing corner or figure). The page Receiver device bins gives the sweep.
   * - D1
     - Both fault patches quoted the old device lines (``w=0.42 l=0.75``), so after the re-sizing neither would apply and the faults check would fail. The pfet_01v8 copy of wg_rxinv_1 was caught with a thin margin at tt, 1.48 nA against 1 nA (CI of dcd20c6).
     - serious
     - Both patches are rebased on the new netlists and generators. The pfet_01v8 patch changes the one receiver pull-up of wg_rxinv_1 in the netlist and starts hvtp in the diffusion break after the receiver, so the output stage keeps its hvt devices and LVS still matches. Its [[fault]] now names ``spec:rxinv_1_static_low_fs``, the row where its margin is widest. With L 1.25 the plain pfet_01v8 copy no longer fails at tt, so the old row would have let it through. ``d_gate_swap`` is caught by signoff's logic check, which compares levels and has no margin to give.
     - signoff's faults check, 3 of 3 in the sign-off run of commit 515fab8. The pfet_01v8 copy, measured with ``signoff run signoff/wg.toml --only lvs,pex,spec`` on a patched copy of commit 75bcd6e (LVS passed), draws 0.22 and 0.69 nA at tt, 2.80 and 5.85 nA at ss and 9.56 and 22.25 nA at fs, at VDDL and at 0.95 VDDL. Against the bounds (1, 10 and 10 nA) the fs row at 0.95 VDDL is the only one over, by 12.25 nA (2.22 times the bound). The faults check gave the same 22.2493 nA. ``d_gate_swap`` fails the logic check of wg_dlrx2_1 at tt in 46 of 106 steps.
   * - D2
     - A bare receiver could not drive a net. wg_rxnor2_1 could drive 3.14 fF at ss, and its routed word-select net carried 3.36 fF, and a pull-up cut for fs would have brought the 1.5 ns point near 2 fF, below the input of the kit's buf_2.
     - serious
     - wg_rxinv_1 and wg_rxnor2_1 have a full-swing output stage behind the receiver, a small first inverter (nFET 0.42 um, pFET 0.42 um) and a last one of the kit's inv_1 sizes (0.65 and 1.0 um). wg_dlrx2_1's receivers drive one gate inside the cell and keep no such stage. The cells grow to 9 and 12 unithd sites.
     - ``tests/test_drive_floor.py`` reads the committed ss Liberty and the kit's and holds each receiver's max_capacitance at ss to half its counterpart's (the floor just met and 0.1 fF short, each library in its own unit, a missing cell or figure and a garbled one). In the views of commit 31fcd26 Y may drive 103.1 fF (wg_rxinv_1, floor 57.7 fF from inv_1's 115.4 fF) and 103.0 fF (wg_rxnor2_1, floor 25.2 fF from nor2_1's 50.4 fF) at ss, and 141.6 and 141.5 fF at tt. signoff's routed check passes on the block routed with the new cells (commit 515fab8). The block's timing run at ss is issue work still to come.
   * - M6
     - The routed block, repaired by the flow at tt only, broke limits at ss. OpenSTA on the routed netlist of commit dcd20c6 with the flow's SPEF and the ss Liberty gave max_transition 1.555 ns on ``u_sel3/Y`` and 1.529 ns on ``u_sel1/Y`` against 1.5 ns, and 3.36 fF on ``u_sel3/Y`` against its max_capacitance of 3.14 fF. The flow had seen only the tt Liberty, and signoff's routed check does not judge timing.
     - serious
     - The flow fragment ``flow/wadegate.mk``, which the block's configuration includes, sets ``CORNERS = tt ss`` with the kit's and the library's Liberty of each corner, so the flow's repair steps meet the limits of both. ``make timing`` runs OpenSTA on the routed netlist, the flow's SPEF and its final SDC at tt and at ss, and fails on any setup, hold, max_transition or max_capacitance violation. ``make check`` runs it after the VDDL-net check. With the output stages of row D2 the word selects no longer bind (page Latch array block, section Results).
     - ``make timing`` in CI, which passes at both corners (page Latch array block). ``tests/test_timing.py`` runs OpenSTA on hand-written cases in ``tests/cases/timing``: one setup, hold, max_transition and max_capacitance violation each, with two unequal violations in both orders, each of which must fail and name the worse, and a clean case whose slacks, transition, capacitance and borrowing margin are held to figures worked by hand from the cases' fixed delays. A scratch copy of commit 44dc798 whose SDC loads each word select with 108 fF (between the ss limit of 103.0 fF and the tt limit of 141.5 fF) shows the fix: routed with ``make route CORNERS=`` (tt alone, as before) it failed ``make timing`` at ss on all four word selects (1.600 ns and 110.2 fF at worst on ``u_sel2/Y``), and routed with both corners the flow added three buf_12 and a clkbuf_16 and the run passed at both.
   * - D3
     - With WE0 feeding a clock gate and no input delay on WE0, OpenSTA times no clock-gating setup or hold at all, so a timing run that fails only on violations, missing inputs or unread reports passes with the enable unconstrained.
     - serious
     - The timing run fails on every gap that OpenSTA's ``check_setup`` reports (a port without an input or output delay, an unclocked register or latch pin, an unconstrained endpoint, a loop or a generated clock without a source), on every endpoint without a timed setup or hold path, and on every check pin that no timed setup or hold path reaches. A check pin is one that a setup or hold arc of its own cell constrains, which covers latch D and clock-gate enable pins, and the list comes from the Liberty read, not from names.
     - ``tests/test_timing.py``: the clock-gated latch case without an input delay on the enable port fails, with the missing input delay and the enable reached by no timed setup or hold path. A false path to the latch's D fails on the check-pin rule alone (``check_setup`` is silent there), and a missing output delay and a missing clock fail too. The reader fails on an unread line, a report cut short, a missing or garbled section, a table row whose verdict contradicts its slack and a latch check without its borrowing figures, and refuses a missing tool, netlist, SPEF, SDC or Liberty.
   * - D5
     - Each receiver pin declares ``input_signal_level : "VDDL"`` beside ``related_power_pin : "VPWR"``, and no pg_pin has the voltage VDDL. related_power_pin must name a pg_pin of the cell, which has no VDDL supply. A VDDL pg_pin would be a port of no netlist, LEF or Verilog view, so signoff's liberty check would reject it and OpenROAD would have no net for it, and dropping input_signal_level would turn the VDDL-net check, which finds receivers by it, red on every port.
     - serious
     - The declaration stays ``input_signal_level`` and ``input_voltage``, with ``related_power_pin`` on VPWR. Seven attributes from the Liberty Reference Manual's level-shifter and swing sections were each tried on both committed Liberty files (``is_level_shifter``, ``level_shifter_type``, ``input_voltage_range`` with ``output_voltage_range``, ``level_shifter_data_pin``, ``std_cell_main_rail``, ``input_signal_level_high`` with ``_low``, and the kit shifters' set together). Every one passed signoff's liberty check, OpenSTA, Yosys, OpenROAD, a routed block and the VDDL-net check, and none changed what any of them produced. None was kept, because a shifter's input side still comes from the data pin's related_power_pin, and the voltage ranges cannot state VDDL = VDDH - 0.6 V. The user guide says what a pg_pin-based flow sees on a receiver pin.
     - User guide, section Receiver pins in a multi-supply flow, with the table of every attribute tried and each tool's result (Liberty of commit 04b1719, the commands given there). signoff's liberty check and ``make vddl-nets`` pass on the committed declaration in CI. A trial of the user guide on a design of its own found that yosys-abc stopped on the library's delay and power templates, which gave no load index, whenever a wade-gate cell was not don't-use. The templates now carry a 7-point load index that every table overrides, ``tests/test_liberty_abc.py`` reads both committed files with yosys-abc, and the flow fragment makes every library cell don't-use.
   * - M7
     - A draw of 30 mutants of ``wadegate/characterise/latch.py``, ``arcs.py``, ``load_index.py`` and ``wadegate/cells/stage.py`` (seed 20261222, commit 04b1719) left four alive under the unit tests. Three were caught only by ``make lib`` crashing after minutes: m03, the leakage step's ``commands +=`` turned into ``-=``; m29, the leakage step without the assignment of its deck path; and m09, the early-edge reference with its D ramp multiplied by the 20-to-80% share instead of divided, which the unit tests only raced at a 0.1 ns data slew. The fourth, m25, drops the output stage's li1 lines in the band.
     - minor
     - ``Characteriser.leakage`` runs under a stand-in session that answers from the files that the step itself writes, and the D ramps of the reference run and of the race are tested at the fastest and the slowest data slew of the constraint index. m25 needs no test of the project's own, because ``signoff extract`` refuses it.
     - ``tests/test_characterise_latch.py``: the leakage step through a stand-in session that writes each state's node file on ``wrnodev`` and answers each output level from the ``.nodeset`` lines of the deck that the step sources from its run folder, gives one figure for each of the 20 states of wg_dlrx2_1 in order, and fails with an error that names ``leak_7`` when that answer is missing and with the state and level when an operating point loses its state. The setup and hold races, at data slews of 0.01 and 1.5 ns with D rising and falling, hold the D ramp of both runs to start at or after START and to last the full 0-to-100% time of its slew. Applied to a copy of the ``wadegate`` and ``tests`` folders of commit 5e7e469, m03 and m29 each fail the three leakage tests and m09 fails all eight ramp tests (``pytest tests/test_characterise_latch.py``). The copy had no ``lib/``, so the two window tests that read the committed Liberty failed there with or without a mutant. The review's diff of m25 was not in its folder; deleting the ``cell.rect`` line of ``band_line()`` in a scratch worktree, as its table describes, made ``make extract`` stop in ``signoff extract``, which found 10 nets for 8 in wg_rxinv_1 and 11 for 10 in wg_rxnor2_1.
   * - M8
     - ``make verilog`` characterised the whole library again, because layout, extract, lib and verilog were phony targets chained on each other (245.7 s at commit a480207, page Run times). The page The kit's latch under the project's search gave the figures of commit a480207 after the latch characteriser had changed.
     - minor
     - Layout, extraction, Liberty, Verilog and the committed views are file targets. Each depends on the files that its step reads: the Python modules that its command imports, the schematics and the two configuration files, and the view before it. ``make verilog`` after ``make lib`` only writes the models. A step that fails deletes the views it had already rewritten, so the next run repeats it. ``make kit-latch`` was run again and the page rewritten from that run.
     - ``tests/test_make_views.py`` runs make in a scratch copy whose steps are stand-ins that touch what the real step writes. A built tree runs nothing. With the models removed, ``make verilog`` writes only them. After a build, ``make views`` only copies. An edited schematic, configuration file, characteriser or layout source reruns its step and every step after it, and so does each module that the characteriser, the layout generator or the model writer imports, listed from Python's own import record. A block or kit-latch source rebuilds no view. A missing characteriser source or schematic stops make with an error that names it. An extraction that writes one netlist and fails leaves that netlist deleted, and the next ``make lib`` extracts again. In the working copy, ``make verilog`` with the built models removed took 0.11 s. The page The kit's latch under the project's search gives ``taskset -c 6,7 make kit-latch`` at commit fb36914: 36.4 s, and every setup, hold and window entry within 3 ps of commit a480207's.
   * - D4
     - The plan's budget table summed to 58 minutes without the simulation tests (207 s at three cells), while a third bench corner, signoff's arcs check (142 s at three cells, mostly the latch) and the clock gates' 7 by 3 constraint tables all grow with each cell.
     - serious
     - The page Run times lists every step of the CI with its measured cost at three cells and projects the whole ``.ci/run`` at nine cells from the cost per cell, and each issue that adds a cell brings it up to date. No new sequential cell lands while the projection is above 45 minutes.
     - Page Run times, section The whole CI at nine cells: the CI of commit 1967644 took 681 s on two cores (installs 12 s, unit tests 25 s, simulation tests 240 s, characterisation 145 s, block and VDDL-net check 63 s, sign-off 194 s for 329 s of check time). The projection at nine cells is about 2,590 s (43 minutes) with the sign-off's checks counted one after another and about 37 minutes side by side as they run. The simulation tests, 700 s at nine cells, are the largest share and exceed the plan's 6 minutes for that step. With the receivers' output stages (section Receivers with an output stage) the CI took 680 s at commit 2355502 and 735 s at commit 12cabb4 on a slower run of the machine. The projection at nine cells is about 46 minutes from the slower run and 43 minutes from the faster one, counted one after another, and about 37 minutes side by side: the gates' characterisation got cheaper, the latch's finer light-load steps cost more, and the latch's setup and hold cross-checks now take 53 s instead of 92 s. The projection stands at the 45-minute line, so the next sequential cell must bring a cut with it. With the flow repairing at both corners and the block's timing run (section Block timing at both corners), the CI of commit b42c19a took 711 s, and the projection from it is about 2,800 s (47 minutes) counted one after another and about 38 minutes side by side. The timing run costs about 1 s and the second corner about 6 s of flow, and most of the rise comes from a slower latch characterisation and arcs check in that run of the machine. The projection is over the 45-minute line, so the clock gate must bring a cut with it. The clock gate came with three (section Cuts of the page Run times): the static bench takes a DC operating point after a 20 ns history instead of a 1 ms hold, the latch's between-slew setup and hold checks test the tolerance on either side instead of bisecting, and three cross-checks read the models through plain includes. The CI of commit 0f70ad0, with the clock gate and all three cuts, took 670 s, and the projection from it is about 2,280 s (38 minutes) counted one after another and about 28 minutes side by side. From the slow run of commit a762ac9, with the cuts' savings taken out, it is about 45 minutes. The locked pending list takes no row of this kind, so this row and the page Run times record it.

First clock gate
----------------

The issue that added wg_icgrx_1 named these three findings of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - code
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The specification's glitch row (``icgrx_1_glitch``, no GCLK excursion while CLK is high and GATE toggles, at every corner) had no bench, so a clock gate whose latch let GATE through while CLK is high could not fail it.
     - serious
     - The glitch bench ``python3 -m wadegate.benches.glitch CELL`` runs nine CLK phases of 15 ns with 2.3 fF on GCLK. GATE toggles four times over a stored 1 and four times over a stored 0 while CLK is high, and two or three times in each CLK low phase, every toggle at least 3 ns from a CLK edge. Each stretch between edges, less 1 ns after each CLK edge, has the level that the cell's logic model gives, and every stretch in which GCLK strays from it by more than 10% of VDDH counts once. The bench fails on a missing measure or an unsettled start.
     - signoff's spec check: 0 glitches at tt, ss and fs, with the largest excursion 0.66 mV (sign-off run at commit fe815e0). ``tests/test_icg_bench_glitch.py`` counts stand-in answers just inside and just past 10% of VDDH for an expected 0 and an expected 1, high and low excursions, unequal excursions in both orders and every glitch, and fails a missing measure, an unsettled start and garbled output. Its sim tests count 0 glitches on the schematic and 9 at tt on the netlist part of the fault ``icg_latch_wrong_phase``, and hold the bench's window after the first CLK rise against a deck of the test's own (0 and 1800 mV of excursion on the two netlists in both).
   * - G2
     - The plan's two clock-gate faults, the latch's clock phases swapped and CLK swapped with GATE, had no patches (``library:fault:icg_latch_wrong_phase`` and ``library:fault:clk_gate_swap`` in ``signoff/pending``).
     - serious
     - ``tests/faults/icg_latch_wrong_phase.patch`` swaps CLK and gclk_n on the four clocked gates of the latch (XMIPC, XMINC, XMKP, XMKN) in the netlist and in the generator's phase taps, and must fail ``spec:icgrx_1_glitch``. ``tests/faults/clk_gate_swap.patch`` swaps the CLK and GATE pins in the netlist and in the generator, and must fail ``logic``. Both keep LVS matching. The pending rows are gone.
     - signoff's faults check, 5 of 5 in the sign-off run at commit fe815e0 (``signoff run signoff/wg.toml``). With the latch's phases swapped, the glitch bench counts 8 to 9 glitches at tt, ss and fs, and the row fails at every corner. In schematic runs the swapped latch cuts GCLK short when GATE falls while CLK is high, and once its node is low its n keeper holds it against the p keeper, so GCLK stops pulsing. With CLK and GATE swapped, the logic check finds GCLK at 0 V where Liberty and Verilog give 1 (7 of 20 steps at tt and ss, 17 of 48 at fs). Each patch applies to the project and passes drc and lvs in a patched copy (``signoff run ... --only drc,lvs``).
   * - G3
     - The point of the cell is its energy per clock with the gate closed, which no run had measured against the kit's dlclkp_1.
     - serious
     - ``make kit-clock-gate`` extracts the kit's dlclkp_1 from its layout and simulates it beside the extracted wg_icgrx_1 in one ngspice run at tt, with the same CLK waveform and 10 fF on both GCLK. The energy per clock is VDDH times the charge from VPWR over a period plus VDDH times the charge that the CLK source gives while CLK is high, from the start of its rise to 0.1 ns before its fall.
     - ``make kit-clock-gate`` at commit 9d07412: 13.58 fJ for wg_icgrx_1 against 40.02 fJ for dlclkp_1 with the gate closed, a ratio of 0.339 against the goal of 0.8, and 79.87 against 95.89 fJ with it open (datasheet wg_icgrx_1, section Energy per clock). ``tests/test_icg_bench_energy.py`` holds the deck's windows, units and signs, the ratio in both orders and the refusal of missing or garbled answers, and a sim test with a capacitor on CLK, a resistor on VPWR and an RC load on GCLK in place of the cells gives C VDDH\ :sup:`2`, VDDH\ :sup:`2` T/R and the RC delay of the hand calculation.
   * - E1
     - wg_rxnor2_1's rise energy at ss was 12% low, because runs ended before VDDH returned to leakage.
     - serious
     - Energy runs start at their state's operating point and must end within 10 nA of leakage.
     - ``tests/test_energy_window_sim.py``, against runs to leakage.
   * - W1
     - wg_icgrx_1's datasheet misstated the CLK charge window and its fall energy's GATE case; the user guide's step 5 left out long-tailed VDDL drivers.
     - minor
     - Both pages corrected.
     - ``make kit-clock-gate`` at commit 476a4d7, for the datasheet.
