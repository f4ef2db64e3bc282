Latch array block
=================

``wg_latch_array`` carries the library into a placed and routed design. It will become a latch array of 4 words by 8 bits with one clock gate per word. It now holds the read-address decoder and word 0, which is four write latches behind the clock gate wg_icgrx_1. OpenROAD-flow-scripts places and routes it on the sky130hd platform and adds the kit's tap, filler and clock buffer cells, and signoff's routed check runs DRC and LVS on its GDS.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - swing
     - function
   * - ``RA[1:0]``
     - input
     - VDDL
     - read address
   * - ``SEL[3:0]``
     - output
     - VDDH
     - word selects, ``SEL[n]`` high when ``RA`` is n
   * - ``WD[7:0]``
     - input
     - VDDL
     - write data
   * - ``WE0``
     - input
     - VDDL
     - write enable of word 0, taken by the rise of ``CLK``
   * - ``CLK``
     - input
     - VDDH
     - write clock, word 0's latches are transparent while it is high in a cycle that ``WE0`` enables
   * - ``WQ0[7:0]``
     - output
     - VDDH
     - word 0's stored data

The ports that arrive at VDDL are listed in ``block/vddl_ports``. The flow's hooks read the file that ``WG_VDDL_PORTS`` names and the VDDL-net check the one that ``VDDL_PORTS`` names (``make route VDDL_PORTS=...``), and both default to this one.

Decoder
-------

Two inverters give the complement of each address bit, and each word select is the NOR of one true or inverted bit of each pair.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - inputs (A, B)
     - output
   * - ``u_ra0_inv``
     - wg_rxinv_1
     - ``RA[0]``
     - ``ra_n[0]``
   * - ``u_ra1_inv``
     - wg_rxinv_1
     - ``RA[1]``
     - ``ra_n[1]``
   * - ``u_sel0``
     - wg_rxnor2_1
     - ``RA[1]``, ``RA[0]``
     - ``SEL[0]``
   * - ``u_sel1``
     - wg_rxnor2_1
     - ``RA[1]``, ``ra_n[0]``
     - ``SEL[1]``
   * - ``u_sel2``
     - wg_rxnor2_1
     - ``ra_n[1]``, ``RA[0]``
     - ``SEL[2]``
   * - ``u_sel3``
     - wg_rxnor2_1
     - ``ra_n[1]``, ``ra_n[0]``
     - ``SEL[3]``

Every pin that ``RA`` reaches is a receiver. The NOR inputs that the inverters drive see full swing, which a receiver also accepts.

Word 0
------

Four wg_dlrx2_1 hold the eight bits of word 0, two a cell. ``WD`` reaches only their D receivers. The clock gate ``u_cg0`` (wg_icgrx_1) takes ``CLK`` and the enable ``WE0`` and drives the GATE of all four latches with its gated clock ``gclk0``. Its latch takes ``WE0`` while ``CLK`` is low, so ``gclk0`` follows ``CLK`` for a whole cycle that ``WE0`` enabled before the rise. ``WE0`` reaches only the clock gate's GATE receiver.

The constraints give ``CLK`` a 10 ns clock, ``clk``, and budget ``WE0``, ``WD`` and ``WQ0`` against it with 2 ns of input or output delay. The decoder's ports keep the virtual clock ``vclk``, because no clock reaches the decoder.

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - D0, D1
     - Q0, Q1
   * - ``word0[0].u_latch``
     - wg_dlrx2_1
     - ``WD[0]``, ``WD[1]``
     - ``WQ0[0]``, ``WQ0[1]``
   * - ``word0[1].u_latch``
     - wg_dlrx2_1
     - ``WD[2]``, ``WD[3]``
     - ``WQ0[2]``, ``WQ0[3]``
   * - ``word0[2].u_latch``
     - wg_dlrx2_1
     - ``WD[4]``, ``WD[5]``
     - ``WQ0[4]``, ``WQ0[5]``
   * - ``word0[3].u_latch``
     - wg_dlrx2_1
     - ``WD[6]``, ``WD[7]``
     - ``WQ0[6]``, ``WQ0[7]``

Building the block
------------------

``make block`` draws and characterises the cells and then runs the flow. ``make route`` runs the flow alone on the views already in ``build/``. Either writes ``build/block/6_final.odb``, ``6_final.gds``, ``6_final.v``, ``6_final.spef`` and ``6_final.sdc``, which are copied out of the flow's own folder only after every stage has passed, and the flow's log goes to ``build/block/flow.log``. The flow reads the site LEF and the built LEF and GDS of every cell of the library, and the kit's and the library's Liberty at tt and at ss.

The flow's defaults would put kit cells where the receivers must be, so ``block/config.mk`` includes the flow fragment ``flow/wadegate.mk``, which changes them, as any design that uses the cells can (user guide, section Using the cells in your own block).

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - effect
   * - ``DONT_BUFFER_PORTS``
     - 1
     - no kit buffer on an input port
   * - ``PRE_FLOORPLAN_TCL``
     - ``flow/dont_touch.tcl``
     - every wade-gate instance and the net of every port in ``WG_VDDL_PORTS`` is ``set_dont_touch`` before the first repair step
   * - ``PRE_CTS_TCL``, ``POST_CTS_TCL``
     - ``flow/cts_pre.tcl``, ``flow/cts_post.tcl``
     - the latches lose ``dont_touch`` for clock tree synthesis alone, which must cut their GATE net, and get it back after, while the clock gate keeps it
   * - ``CORNERS``, ``TT_LIB_FILES``, ``SS_LIB_FILES``
     - ``tt ss``, each with the kit's and the library's Liberty
     - the repair steps meet the limits of both corners
   * - ``ADDITIONAL_SITES``
     - ``wgdbl``
     - rows of the double-height site for the latches, whose LEF ``build/lef/wg_site.lef`` is read first
   * - ``DONT_USE_CELLS``
     - the platform's list, ``wg_*`` and ``sky130_fd_sc_hd__buf_16``
     - synthesis and repair never map logic onto a receiver, and never place buf_16, whose kit layout breaks Magic's licon.8a
   * - ``MATCH_CELL_FOOTPRINT``
     - 1 (the platform's)
     - each wade-gate cell has its own ``cell_footprint``, so no cell is swapped
   * - ``OR_SEED``
     - 1
     - a fixed seed for the detailed router
   * - ``DIE_AREA``, ``CORE_AREA``
     - 50 by 50 um, core 5 um inside
     - room for one met4 and one met5 strap of the platform's grid

Note that ``global_connect`` skips instances that are ``dont_touch``. ``flow/dont_touch.tcl`` therefore connects VPWR, VPB, VGND and VNB of every instance before it marks them. The VDDL nets keep ``dont_touch`` through clock tree synthesis, and each cell's own footprint keeps it from being swapped while the latches are open.

Clock tree
----------

Clock tree synthesis must build the tree from ``CLK`` through the clock gate to the latches' GATE pins, as it does for the kit's dlclkp. OpenROAD's CTS takes as sinks the register clock pins, those whose edge launches an output in the Liberty (a latch's GATE), and traces through any other cell whose output carries the clock. The Liberty of wg_icgrx_1 carries ``clock_gating_integrated_cell : "latch_posedge"`` with the ``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and ``clock_gate_out_pin`` attributes, as the kit's dlclkp does, and its CLK reaches GCLK through a combinational arc. CLK is therefore no register clock, and the arc makes ``gclk0`` a clock net. CTS passes over ``CLK``, which has one sink, and builds its tree on ``gclk0``. No flow variable is needed for this. A clock gate whose CLK launched GCLK on an edge would be a sink, and its latches would get no tree.

``flow/cts_pre.tcl`` opens only the cells that have a register clock pin in their Liberty, which are the latches. The clock gate keeps ``dont_touch``, so the repair steps that run after CTS can neither resize it nor put a buffer on its pins. CTS can also clone a clock gate whose sinks spread wider than the longest wire it allows, which a core of 40 um does not reach.

VDDL nets
---------

``make vddl-nets`` reads ``build/block/6_final.odb`` with OpenROAD's Python and fails unless the net of every port in ``block/vddl_ports`` reaches receiver pins and nothing else. A receiver pin is an input pin with ``input_signal_level : "VDDL"`` in the committed tt Liberty. The check also reads the kit's tt Liberty, so that every cell it meets is known. It fails when the database, the ports file or a Liberty file is missing or unreadable, when a listed port is not in the block, and when a net reaches a cell that neither Liberty holds. The fault ``vddl_port_buffer`` puts a kit buffer between ``RA[0]`` and its receivers, and the check must fail on it.

.. list-table::
   :header-rows: 1

   * - port
     - pins reached
     - cell
   * - ``RA[0]``
     - ``u_ra0_inv/A``, ``u_sel0/B``, ``u_sel2/B``
     - wg_rxinv_1, wg_rxnor2_1, wg_rxnor2_1
   * - ``RA[1]``
     - ``u_ra1_inv/A``, ``u_sel0/A``, ``u_sel1/A``
     - wg_rxinv_1, wg_rxnor2_1, wg_rxnor2_1
   * - ``WD[2n]``, n = 0 to 3
     - ``word0[n].u_latch/D0``
     - wg_dlrx2_1
   * - ``WD[2n+1]``, n = 0 to 3
     - ``word0[n].u_latch/D1``
     - wg_dlrx2_1
   * - ``WE0``
     - ``u_cg0/GATE``
     - wg_icgrx_1

Every pin in the table is a receiver, and the check passes. ``tests/test_vddl_nets.py`` also fails ``WE0`` when it reaches the clock gate's CLK or GCLK, or a kit buffer beside its GATE.

Results
-------

The figures below come from commit aeebd88 with wg_icgrx_1 added to ``CELLS`` of the Makefile and to the cells of ``signoff/wg.toml``. The views were built in the working copy with ``make layout``, ``make lib`` and ``make views``, and the block was routed with ``taskset -c 0,1 make route JOBS=2``, followed by ``make vddl-nets``, ``make timing`` and ``taskset -c 0,1 signoff run signoff/wg.toml --only routed``. Areas and counts are the flow's own report.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die area
     - 2,500 um\ :sup:`2`
   * - core area
     - 1,506 um\ :sup:`2`
   * - wade-gate cells
     - 2 wg_rxinv_1, 4 wg_rxnor2_1, 4 wg_dlrx2_1 and 1 wg_icgrx_1, 275.3 um\ :sup:`2`
   * - kit buffers added by the flow
     - none
   * - clock buffers added by CTS on ``gclk0``
     - 3 clkbuf_4, 22.5 um\ :sup:`2`
   * - tap cells
     - 16, 20.0 um\ :sup:`2`
   * - filler cells
     - 169
   * - utilisation, fillers excluded
     - 21%
   * - ``make vddl-nets``
     - pass, 11 VDDL ports
   * - setup, hold, max_transition and max_capacitance violations (``make timing`` at tt and ss)
     - 0
   * - antenna violations (the flow's global router)
     - 0
   * - signoff's routed check
     - all four cells used as drawn, DRC clean in Magic and KLayout, 219 devices matched in LVS
   * - ``make route`` run time on two cores
     - 62 s (79 s to 80 s in earlier routes of 25c9d92, dd1d01b and 1d0c1e3, with the same figures)

The flow's cell type report counts one clock gate cell, ``u_cg0``, of 22.5 um\ :sup:`2`. CTS logged that the net ``CLK`` has a single sink and is skipped, and then built its tree on ``gclk0`` with 4 sinks: ``clkbuf_0_gclk0`` drives two clkbuf_4, each of which drives the GATE pins of two latches. In the routed database ``CLK`` still connects the port to ``u_cg0/CLK`` alone, ``gclk0`` connects ``u_cg0/GCLK`` to ``clkbuf_0_gclk0/A`` alone, and ``u_cg0`` is still a wg_icgrx_1 marked ``dont_touch``. At tt the clock reaches ``word0[0].u_latch/GATE`` 0.516 ns after ``CLK``, of which the clock gate takes 0.260 ns.

Timing
------

``make timing`` times the routed block with OpenSTA (``python -m wadegate.block.timing``) at each Liberty corner: the routed netlist ``6_final.v``, the flow's SPEF and its final SDC, with the kit's tt Liberty from the platform and its ss Liberty from the PDK beside the library's own. It fails on any setup, hold, max_transition or max_capacitance violation, on any gap that ``check_setup`` reports (a port without an input or output delay, an unclocked register or latch pin, an unconstrained endpoint), on an output port, latch D or clock-gate enable pin that no timed setup or hold path reaches, and on any line of OpenSTA's output it cannot read. A clock-gate enable is a pin with a setup or hold check in a cell that has no register clock pin. The run gives each enable's setup and hold slack and its two path reports, and writes its summary to ``build/block/timing.rpt``.

The enable ``WE0`` must settle before the rise of ``CLK`` that it gates and hold past it. OpenSTA times ``u_cg0/GATE`` against the rise of ``u_cg0/CLK`` with the Liberty's ``setup_rising`` and ``hold_rising`` tables, as a clock-gating check. Without the input delay on ``WE0`` no path reaches the enable and no check is made at all, and the run fails on it. ``tests/test_timing.py`` runs the block's own constraints on a stand-in array with fixed cell delays, where the enable's slacks are worked by hand, and again without ``WE0``'s input delay, which must fail.

The latches of word 0 open on the rise of ``gclk0`` and take ``WD`` 2 ns after the rise of ``CLK``, while they are open. A latch that takes its data while open borrows time from the next stage and reports a slack of 0, so the table gives the borrowing margin beside it: the most a latch may borrow (the pulse width less the library setup time and the clock latency difference) less what it borrows. The figures are from the run above.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - ``WE0`` setup slack at ``u_cg0/GATE``
     - 7.059 ns (library setup 0.941 ns)
     - 6.550 ns (library setup 1.450 ns)
   * - ``WE0`` hold slack at ``u_cg0/GATE``
     - 2.636 ns (library hold -0.635 ns)
     - 2.922 ns (library hold -0.922 ns)
   * - worst setup slack
     - 0 at ``word0[0].u_latch/D0`` (borrowing)
     - 0 at ``word0[0].u_latch/D0`` (borrowing)
   * - worst setup slack outside the latches
     - 3.975 ns at ``SEL[3]``
     - 2.639 ns at ``SEL[3]``
   * - least borrowing margin
     - 3.182 ns at ``word0[1].u_latch/D1`` (borrows 1.484 of 4.667 ns)
     - 3.210 ns at ``word0[1].u_latch/D1`` (borrows 1.103 of 4.313 ns)
   * - worst hold slack
     - 2.636 ns at ``u_cg0/GATE``
     - 2.922 ns at ``u_cg0/GATE``
   * - worst max_transition slack
     - 0.9992 ns at ``u_sel0/A`` (0.5008 of 1.5 ns)
     - 0.9993 ns at ``u_sel0/A`` (0.5007 of 1.5 ns)
   * - worst max_capacitance slack
     - 129.6 fF at ``u_ra0_inv/Y`` (12.0 of 141.6 fF)
     - 91.2 fF at ``u_ra0_inv/Y`` (12.0 of 103.1 fF)
   * - endpoints and check pins timed for setup and hold
     - 21 (8 latch D, 1 clock-gate enable, 12 output ports)
     - 21

The setup slack of ``WE0`` is the 10 ns period less its 2 ns input delay and the library setup time, and its hold slack is the input delay less the library hold time. ``WE0`` arrives 0.3 ps after its input delay and ``CLK`` reaches the clock gate 0.2 ps after its edge, because neither net has a buffer. The setup time is the one for a rising ``WE0`` at both corners, with the 0.5 ns transition that the constraints give every input. The worst transition is that same 0.5 ns, and ``u_ra0_inv/Y`` drives the largest net. Before the receivers had their output stages, a repair at tt alone left ``u_sel3/Y`` and ``u_sel1/Y`` over max_transition and ``u_sel3/Y`` over max_capacitance at ss (review row M6). A scratch copy of commit 44dc798 whose word selects each drive 108 fF, between their ss limit of 103.0 fF and their tt limit of 141.5 fF, fails ``make timing`` at ss when routed with tt alone (``make route CORNERS=``) and passes at both corners when routed as configured, with three buf_12 and a clkbuf_16 added by the repair (``make route`` and ``make timing`` on cores 2 and 3).
