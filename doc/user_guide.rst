wade-gate user guide
====================

wade-gate cells sit in sky130_fd_sc_hd rows and take inputs from a block on a lower supply. The first stage of every cell is a receiver whose pull-up is a long-channel pfet_01v8_hvt. When the input sits at VDDL = VDDH - 0.6 V, that pull-up sees only 0.6 V of gate drive. It passes at most a few tens of picoamperes at tt and a few hundred at ss (section Static current), so the VDDL block can drive the cell directly and you need no level shifter in front of it.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - function
     - receiver inputs
     - size (um)
     - datasheet
   * - wg_rxinv_1
     - Y = !A
     - A
     - 4.14 x 2.72
     - cells/rxinv
   * - wg_rxnor2_1
     - Y = !(A | B)
     - A, B
     - 5.52 x 2.72
     - cells/rxnor2
   * - wg_dlrx2_1
     - two latches, transparent while GATE is high
     - D0, D1
     - 7.82 x 5.44
     - cells/dlrx2
   * - wg_icgrx_1
     - clock gate, GCLK = CLK & GATE held while CLK is high
     - GATE
     - 4.14 x 5.44
     - cells/icgrx

wg_rxinv_1 and wg_rxnor2_1 follow the receiver with two inverters, the last of the kit's inv_1 size, so their output drives like a kit _1 cell.

In wg_rxnor2_1 the pull-up is two pfet_01v8_hvt in series, each of the size of wg_rxinv_1's, with A's device on the VPWR side. With A at VDDL and B at 0, A's device alone holds the static current, so each device is sized to meet the bound on its own.

wg_dlrx2_1 holds two bits. Each D input goes through a receiver with the devices of wg_rxinv_1's receiver into its own latch, and both latches share one pair of clock inverters on GATE.

wg_icgrx_1 gates a clock with an enable from the VDDL block. GATE goes through a receiver of the same devices into a latch that is transparent while CLK is low, and a NAND and an inverter give GCLK. The latch is clocked by CLK and by the NAND's own output, so with the gate closed no node inside the cell switches and a clock edge costs only the charge of the CLK pin. Its Liberty marks it ``clock_gating_integrated_cell : "latch_posedge"``, which clock tree synthesis and OpenSTA's clock-gating checks read as they read the kit's dlclkp cells.

The NAND, the other latches and the other two clock gates of the plan are not drawn yet. ``signoff/pending`` lists each of them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - VDDH (V)
     - VDDL (V)
     - temperature (C)
   * - tt_025C_1v80
     - tt
     - 1.80
     - 1.20
     - 25
   * - ss_100C_1v60
     - ss
     - 1.60
     - 1.00
     - 100
   * - fs_100C_1v80
     - fs
     - 1.80
     - 1.20
     - 100

A receiver input must swing from 0 V to VDDL. Every other pin swings from 0 V to VDDH. The static current of a cell is held to 1 nA per receiver input at tt and 10 nA at ss, with the input at VDDL and also at 0.95 VDDL, so that a normal supply tolerance on VDDL does not break the bound. The fast-pFET corner fs_100C_1v80, where the receiver pull-up leaks most, is held to the same 10 nA hot bound. It has no Liberty, so only the specification's benches and the logic check run there.

Static current
--------------

The table gives the static VDDH current, in nA, on the extracted netlists. Each figure is the worst over every stored state and every full-swing input. A per-input figure is the worst, over every set of receiver inputs held at the level with the rest at 0, of the current divided by the inputs held. For wg_rxnor2_1 that worst case is one input at the level and the other at 0, which draws 3.4 to 3.7 times the per-input current of both inputs held. Every figure is within its bound at all three corners, and at fs_100C_1v80 each is about half of it or less.

.. list-table::
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
     - fs_100C_1v80
     - bound (tt, ss and fs)
   * - wg_rxinv_1, A at VDDL
     - 0.0126
     - 0.249
     - 1.67
     - 1, 10
   * - wg_rxnor2_1 per input, at VDDL
     - 0.0126
     - 0.249
     - 1.67
     - 1, 10
   * - wg_rxnor2_1, A and B at VDDL
     - 0.00734
     - 0.139
     - 0.959
     - 2, 20
   * - wg_dlrx2_1 per input, at VDDL
     - 0.0213
     - 0.273
     - 2.10
     - 1, 10
   * - wg_dlrx2_1, D0 and D1 at VDDL
     - 0.0323
     - 0.514
     - 3.75
     - 2, 20
   * - wg_icgrx_1, GATE at VDDL
     - 0.0172
     - 0.257
     - 1.93
     - 1, 10
   * - wg_rxinv_1, A at 0.95 VDDL
     - 0.0538
     - 0.635
     - 4.78
     - 1, 10
   * - wg_rxnor2_1 per input, at 0.95 VDDL
     - 0.0538
     - 0.634
     - 4.76
     - 1, 10
   * - wg_rxnor2_1, A and B at 0.95 VDDL
     - 0.0291
     - 0.355
     - 2.68
     - 2, 20
   * - wg_dlrx2_1 per input, at 0.95 VDDL
     - 0.0624
     - 0.659
     - 5.22
     - 1, 10
   * - wg_dlrx2_1, D0 and D1 at 0.95 VDDL
     - 0.115
     - 1.29
     - 9.97
     - 2, 20
   * - wg_icgrx_1, GATE at 0.95 VDDL
     - 0.0583
     - 0.644
     - 5.04
     - 1, 10

These figures come from the sign-off run ``signoff run signoff/wg.toml --only pex,logic,spec`` at commit 75bcd6e, whose layout and netlists are those of commit eb5e0a5. Its specification step runs ``python3 -m wadegate.benches.static CELL`` at each corner, with the kit's ``libs.tech/combined`` device models. They hold for that model set only (datasheet wg_rxinv_1, section Device models). The wg_icgrx_1 rows come from the whole sign-off run ``signoff run signoff/wg.toml`` at commit fe815e0, on the netlists of commit 9d07412.

Placing the cells
-----------------

Each single-height cell is a whole number of unithd sites, with the kit's rail, well and implant edges, so it abuts kit cells on either side and in flipped rows. A cell holds no taps. Place it between the kit's tap cells as you would a kit cell, which also ties VPB to VPWR and VNB to VGND. Signal pins are li1 shapes that cover the hd li1 track grid.

The latches are double height. They sit on the site ``wgdbl``, 0.46 um by 5.44 um, which ``lef/wg_site.lef`` declares. The lower half is a normal unithd row and the upper half a flipped one, with VGND on both outer edges and VPWR in the middle, so a latch fits a pair of kit rows whose lower row has VGND at its bottom edge. Its two VGND rails are joined by the rows, not inside the cell. In OpenROAD-flow-scripts, set ``ADDITIONAL_SITES = wgdbl`` and read ``wg_site.lef`` ahead of the cells' LEF in ``ADDITIONAL_LEFS``. A checker that places the cells on their own needs the kit's tap cell named (signoff's ``tap`` key), because nothing else ties their wells.

Do not let a flow buffer a VDDL net. A kit buffer on a receiver input has a minimum-length pull-up that draws tens of nanoamperes with its input at VDDL, and it restores full swing, which defeats the cell. In OpenROAD-flow-scripts, set ``DONT_BUFFER_PORTS = 1``, mark every wade-gate instance and every VDDL net ``set_dont_touch`` before the first repair step, and add the wade-gate cells to ``DONT_USE_CELLS``. Clock tree synthesis must cut a latch's GATE net to insert its buffers, which a ``dont_touch`` instance refuses, so clear ``dont_touch`` on the latches for that step alone and set it again after it. A clock gate keeps its ``dont_touch``, because clock tree synthesis traces through it as it does through the kit's dlclkp and builds a tree on GCLK instead of cutting the gate's own pins. The fragment ``flow/wadegate.mk`` does all this (section Using the cells in your own block), and ``python -m wadegate.block.vddl_nets`` checks a routed database for you.

Timing views
------------

The Liberty files ``lib/wg__tt_025C_1v80.lib`` and ``lib/wg__ss_100C_1v60.lib`` carry the kit's corner names, so you pair each with the kit's file of the same name in a block flow. Their units and thresholds are the kit's. A delay runs from 50% of the input's own swing to 50% of VDDH, so a receiver's delay starts at VDDL/2, and transitions run from 20% to 80%. Each receiver pin carries ``input_signal_level : "VDDL"`` and ``input_voltage : "wg_receiver"``, and the library gives VDDL in a ``voltage_map``. Delay and transition tables have 7 input slews by 7 loads, and each cell's tables have a load index of their own at each corner, from 0.5 fF to 10% past the load at which the cell's slowest output transition reaches 1.5 ns. The files name the device models they were made with, the kit's ``libs.tech/combined`` set, and hold for that set only. Energy tables leave out C VDDH\ :sup:`2` of the load, which VDDH supplies on each rising output, and nothing on a falling one. Each energy covers the whole edge. Its run starts from the settled operating point of the old state and goes on until the mean VDDH current is back within 10 nA of the leakage of the new one, which takes up to about 10 ns after a receiver input falls at ss. Each cell has its own ``cell_footprint``, so a flow never swaps one for a kit cell of the same function.

Each output's ``max_capacitance`` is the load at which its slowest transition reaches 1.5 ns at that corner. Every cell's output has the kit's _1 output stage, which reaches 141.6 fF for wg_rxinv_1 and 141.5 fF for wg_rxnor2_1 and wg_dlrx2_1 at tt (Liberty of commit 31fcd26, ``make views``). The receivers' long pull-ups make the cells slow all the same, because a falling input must pull the receiver's output up through the long pull-up before the output stage moves. Each datasheet gives the delays.

Setup, hold and minimum pulse width follow the kit's criterion, which each constraint group states as ``violation_delay_degrade_pct : 10``. Setup is the latest D edge before GATE falls at which the D-to-Q delay grows by at most 10% over that of an early D, and hold is the earliest D edge after GATE falls at which the stored Q moves by at most 10% of VDDH. A D edge between the two is taken late or disturbs the stored level. A D edge that meets setup reaches Q at most 10% later than the D-to-Q table gives.

The Verilog models in ``verilog/`` are written from the tt Liberty. Each has the cell's function and a specify block whose delays are the middle entries of its tables (``iverilog -gspecify`` takes them).

Receiver pins in a multi-supply flow
------------------------------------

A flow that works from power pins, as a UPF-driven flow does, finds the supply of a signal pin through its ``related_power_pin`` and the voltage of that pg_pin in the library's ``voltage_map`` (Liberty Reference Manual, sections "pg_pin Group" and "voltage_map Complex Attribute"). Every receiver pin names ``VPWR`` there, and VPWR is VDDH (1.80 V at tt, 1.60 V at ss). Such a flow therefore takes A, B, D0 and D1 for VDDH-swing inputs. A net from the VDDL block into one of them looks to it like a crossing from a lower supply with no level shifter, which it may report, or mend with a kit shifter such as sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4. The cells are made to need none there, so exempt the VDDL ports from level shifting in your power intent (in UPF, a ``set_level_shifter`` strategy with ``-no_shift``) and check the routed block with the VDDL-net check instead. No UPF-driven flow was run with these cells, so this paragraph follows from the Liberty and the UPF standard, not from a trial.

The receiver's own swing is in two pin attributes that do not go through a pg_pin. ``input_signal_level : "VDDL"`` names the library's ``voltage_map ("VDDL", ...)``, 1.20 V at tt and 1.00 V at ss (section "input_signal_level Simple Attribute"). ``input_voltage : "wg_receiver"`` names a library ``input_voltage`` group with vil at 0.3 VDDL, vih at 0.7 VDDL, vimin at 0 and vimax at VDDL (sections "input_voltage Simple Attribute" and "input_voltage Group"). A tool that reads these gets the 0 to VDDL swing, and the VDDL-net check finds the receiver pins by ``input_signal_level``. The kit's shifters carry ``input_signal_level`` too, but name in it the same input-side pg_pin as in ``related_power_pin`` (LOWLVPWR in lpflow_lsbuf_lh_isowell_4, VPWRIN in the lpflow_lsbuf_lh_hl_isowell_tap cells). A wade-gate cell has no VDDL supply pin to name. A VDDL pg_pin would be a port of no netlist, LEF or Verilog view, which signoff's liberty check rejects and for which OpenROAD has no net, so ``related_power_pin`` stays VPWR.

The section titles cited here follow the manual's own naming (as in "input_threshold_pct_rise Simple Attribute" of its 2007.03 contents). They were taken from the manual's text as an open-source Liberty parser quotes it, with its page numbers of version R-2020.09, because the manual's own pages could not be read here.

The manual's level-shifter attributes that a cell without a second supply pin can carry were each added to both corners of the committed Liberty and read by every tool of the flow. They are described in the sections "is_level_shifter Simple Attribute", "level_shifter_type Simple Attribute", "input_voltage_range Complex Attribute", "output_voltage_range Complex Attribute", "level_shifter_data_pin Simple Attribute" and "std_cell_main_rail Simple Attribute". The input_voltage_range section also names ``input_signal_level_high`` and ``input_signal_level_low``, which give a pin's partial swing under one operating condition, so they were tried too. ``level_shifter_enable_pin`` was not tried, because no pin of these cells enables the shift (GATE is a latch clock).

.. list-table::
   :header-rows: 1

   * - attribute added (where)
     - signoff liberty
     - OpenSTA
     - Yosys
     - OpenROAD
     - VDDL-net check
   * - none, as committed
     - passed, 0 complaints
     - read, no warning
     - read, no warning
     - read, no warning
     - passed, 10 ports
   * - ``is_level_shifter : "true"`` (cell)
     - passed, 0 complaints
     - read, no warning
     - read, no warning
     - read, no warning
     - passed, 10 ports
   * - ``level_shifter_type : "LH"`` (cell)
     - passed, 0 complaints
     - read, no warning
     - read, no warning
     - read, no warning
     - passed, 10 ports
   * - ``input_voltage_range (1.0, 1.2)`` and ``output_voltage_range (1.6, 1.8)`` (cell)
     - passed, 0 complaints
     - read, no warning
     - read, no warning
     - read, no warning
     - passed, 10 ports
   * - ``level_shifter_data_pin : "true"`` (receiver pins)
     - passed, 0 complaints
     - read, no warning
     - read, no warning
     - read, no warning
     - passed, 10 ports
   * - ``std_cell_main_rail : "true"`` (pg_pin VPWR)
     - passed, 0 complaints
     - read, no warning
     - read, no warning
     - read, no warning
     - passed, 10 ports
   * - ``input_signal_level_high`` at VDDL and ``input_signal_level_low`` at 0 (receiver pins)
     - passed, 0 complaints
     - read, no warning
     - read, no warning
     - read, no warning
     - passed, 10 ports
   * - the first four together, as the kit's shifters carry them
     - passed, 0 complaints
     - read, no warning
     - read, no warning
     - read, no warning
     - passed, 10 ports

No tool printed anything for an added attribute that it did not print for the committed files, and the ``report_lib_cell`` output of OpenSTA and OpenROAD was the same for every trial. With each trial's file in ``build/lib``, ``make route`` gave the same routed netlist as the committed Liberty, the same GDS apart from its dates and the same flow warnings, and ``make vddl-nets`` passed on it. The trials were made from the Liberty of commit 04b1719 with OpenSTA 3.1.0, Yosys 0.69, OpenROAD 26Q2 and signoff 1.6c. Each trial ran these commands, with the kit's ``sky130_fd_sc_hd__tt_025C_1v80.lib`` read first by OpenSTA and OpenROAD:

.. code-block:: text

   signoff run signoff/wg.toml --only liberty      (edited files copied into lib/)
   sta -no_splash -exit SCRIPT                     (read_liberty, then report_lib_cell of each cell)
   yosys -p "read_liberty -lib FILE"
   yosys -p "read_liberty FILE"
   openroad -no_splash -exit SCRIPT                (read_lef of sky130_fd_sc_hd.tlef, sky130_fd_sc_hd_merged.lef,
                                                    lef/wg_site.lef and lef/*.lef, then read_liberty)
   make vddl-nets                                  (edited files in lib/)
   make route JOBS=2                               (edited files in build/lib)

None of these attributes is written into the Liberty. No tool of this flow changed its output for any of them, and the level-shifter attributes do not move the receiver's swing off VPWR for a pg_pin-based flow. They only mark the cell and its data pin as a shifter, and a shifter's input side still comes from the data pin's ``related_power_pin``, which here is the output's own VPWR. The voltage ranges are separate bounds over every operating condition and cannot state VDDL = VDDH - 0.6 V. A pair of (1.0, 1.2) and (1.6, 1.8) admits VDDL at 1.0 V with VDDH at 1.8 V, where the receiver pull-up sees 0.8 V of gate drive. ``std_cell_main_rail`` chooses between two primary_power pins, and these cells have one. ``input_signal_level_high`` and ``input_signal_level_low`` state the swing as numbers, but they are not level-shifter attributes, and no tool here can show what a pg_pin-based flow makes of them.

Building and signing off
------------------------

``make`` draws every cell into ``build/gds``, ``build/mag`` and ``build/lef``, extracts it with ``signoff extract``, characterises the extracted netlists into ``build/lib`` and writes the Verilog models into ``build/verilog``. ``make views`` copies the LEF, Liberty and Verilog into ``lef/``, ``lib/`` and ``verilog/``, which you commit, because the sign-off run compares them with the rebuilt ones. Each of these steps runs only when its inputs changed:

.. list-table::
   :header-rows: 1

   * - target
     - writes
     - runs again after a change to
   * - ``make layout``
     - ``build/gds``, ``build/mag``, ``build/lef``
     - a module that the layout generator (``wadegate/build.py``) imports, or any file in ``wadegate/cells/``
   * - ``make extract``
     - ``build/extracted``
     - the layout, a cell's schematic in ``cells/``, ``signoff/wg.toml`` or ``signoff/wg.limits.toml``
   * - ``make lib``
     - ``build/lib``
     - the extracted netlists, a module that ``python -m wadegate.characterise`` imports, or one of the two configuration files
   * - ``make verilog``
     - ``build/verilog``
     - the typical-corner Liberty in ``build/lib``, or a module that the model writer (``wadegate/characterise/verilog.py``) imports
   * - ``make views``
     - ``lef/``, ``lib/``, ``verilog/``
     - the built view that each file copies

So ``make verilog`` after ``make lib`` only writes the models, and starts no ngspice. ``make block`` then places and routes the latch array block into ``build/block``. ``make check`` runs the unit tests, the simulation cross-checks, the block, its VDDL-net check and the whole sign-off run. Only a run that ends in ``SIGNOFF PASS`` is signed off. While cells of the plan are still missing, the run ends in ``SIGNOFF OPEN``, which means that every failing item is on the pending list.

If you change a cell's devices, sweep the new width and length in the device-bin table first (``python -m wadegate.characterise.devbin``), because some pfet_01v8_hvt bins stop ngspice or give wrong figures at ss.

Using the cells in your own block
---------------------------------

You can place the cells in an OpenROAD-flow-scripts design of your own on the sky130hd platform. The steps below are in the order you need them. ``WG_HOME`` stands for your wade-gate checkout.

1. Build the views in ``WG_HOME`` with ``make venv layout lib``, which needs magic, netgen, ngspice, klayout and signoff on ``PATH``. The flow and both checks below read the LEF, GDS and Liberty from ``build/``. The two checks also need openroad and sta (OpenSTA).
2. Instantiate the cells by name in your RTL, as ``block/wg_latch_array.v`` does. Synthesis never maps logic onto them.
3. Write the ports of your design that arrive at VDDL swing into a file, one port a line, spelled as in the database (``WE[0]`` for a bus bit). A ``#`` starts a comment.
4. In your design's ``config.mk``, set ``WG_HOME``, ``WG_CELLS`` (every wade-gate cell your RTL instantiates, whose LEF and GDS the flow must read) and ``WG_VDDL_PORTS`` (the path of your port file), and then include the fragment:

   .. code-block:: make

      WG_HOME = /path/to/wade-gate
      WG_CELLS = wg_rxinv_1 wg_dlrx2_1
      WG_VDDL_PORTS = /path/to/mydesign/vddl_ports
      include $(WG_HOME)/flow/wadegate.mk

5. Constrain every port in your SDC. Give a VDDL port ``set_input_transition`` rather than ``set_driving_cell``, because no kit cell drives at VDDL. As in the Liberty, its transition runs from 20% to 80% of VDDL and its input delay is the time it crosses VDDL/2. The receiver tables assume a straight input ramp, so a VDDL driver whose rise ends in a long tail makes a rising receiver input later than STA gives, and your VDDL paths need margin for it.
6. Run the flow as usual.
7. Run the VDDL-net check on the routed database.
8. Run the timing run at both Liberty corners.

The fragment stops make with a message that names what is missing when one of the three settings, the port file or a built view is absent. It sets the following.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - why
   * - ``ADDITIONAL_SITES``, ``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS``, ``ADDITIONAL_LIBS``
     - ``wgdbl``, then the site LEF, the cells' LEF and GDS and the tt Liberty
     - the site LEF must be read ahead of the cells that sit on it
   * - ``CORNERS``, ``TT_LIB_FILES``, ``SS_LIB_FILES``
     - ``tt ss``, each with the kit's and the library's Liberty of that corner
     - the repair steps meet the limits of both corners, because the receivers' rise binds at ss
   * - ``DONT_BUFFER_PORTS``
     - 1
     - no port gets a buffer, full-swing ports included, though a repair step can still buffer a full-swing port net that breaks a limit
   * - ``DONT_USE_CELLS``
     - the platform's list, ``wg_*`` and ``sky130_fd_sc_hd__buf_16``
     - synthesis and repair never map logic onto a wade-gate cell, whether your design uses it or not, and buf_16 is kept out (below)
   * - ``PRE_FLOORPLAN_TCL``
     - ``flow/dont_touch.tcl``
     - connects the supplies and marks every wade-gate instance and every net of a port in ``WG_VDDL_PORTS`` ``dont_touch``
   * - ``PRE_CTS_TCL``, ``POST_CTS_TCL``
     - ``flow/cts_pre.tcl``, ``flow/cts_post.tcl``
     - clock tree synthesis may cut the latches' GATE nets (cells with a register clock pin), while clock gates keep ``dont_touch``, and it is set again after the step

The fragment replaces ``CORNERS``, ``TT_LIB_FILES``, ``SS_LIB_FILES`` and the three hooks. If your design needs a hook of its own in one of those steps, set it after the ``include`` and source the wade-gate hook (``$(WG_HOME)/flow/dont_touch.tcl``, ``cts_pre.tcl`` or ``cts_post.tcl``) from it.

Keep ``sky130_fd_sc_hd__buf_16`` out of your design as the fragment does. Its layout in the kit breaks licon.8a (poly enclosure of a poly contact) in Magic's DRC, which the kit's own issue tracker records (google/skywater-pdk issue 293, "DRC error in sky130_fd_sc_hd__buf_16 cell"). In a trial design routed with the cells, the repair steps placed it, and signoff's routed check failed on that rule alone, with LVS and KLayout's DRC clean.

Run both checks from the flow's ``WORK_HOME`` (the flow folder unless you set it), where the results lie in ``results/sky130hd/<DESIGN_NICKNAME>/base``. ``--top`` takes your ``DESIGN_NAME``. The VDDL-net check reads the routed database with OpenROAD's Python. It fails unless the net of every port in your file reaches only receiver pins:

.. code-block:: sh

   PYTHONPATH=$WG_HOME $WG_HOME/.venv/bin/python -m wadegate.block.vddl_nets \
     --odb results/sky130hd/mydesign/base/6_final.odb --ports vddl_ports \
     --liberty $WG_HOME/build/lib/wg__tt_025C_1v80.lib \
     --liberty $FLOW_HOME/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

The timing run reads the routed netlist, the flow's SPEF and its final SDC with OpenSTA, once for each corner you give:

.. code-block:: sh

   KIT=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
   RESULTS=results/sky130hd/mydesign/base
   PYTHONPATH=$WG_HOME $WG_HOME/.venv/bin/python -m wadegate.block.timing \
     --netlist $RESULTS/6_final.v --spef $RESULTS/6_final.spef --sdc $RESULTS/6_final.sdc \
     --top mydesign \
     --corner tt_025C_1v80 $FLOW_HOME/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
       $WG_HOME/build/lib/wg__tt_025C_1v80.lib \
     --corner ss_100C_1v60 $KIT/sky130_fd_sc_hd__ss_100C_1v60.lib $WG_HOME/build/lib/wg__ss_100C_1v60.lib \
     --report timing.rpt

It gives the worst setup and hold slack, max_transition and max_capacitance at each corner, and the least borrowing margin of the latches. A latch that takes its data while open reports a slack of 0, so the margin (the most it may borrow less what it borrows) is the figure to watch there, and the run also gives the worst setup slack outside the latch checks. The run fails on any violation, on any line of OpenSTA's output it cannot read, and on a constraint gap. A gap is a port without an input or output delay (a clock's own port aside), an unclocked register or latch pin, an unconstrained endpoint, an output port or a latch D or clock-gate enable pin that no timed setup or hold path reaches (a false path to it counts). An instance output that drives nothing, such as an adder's spare output or a clock tree's dummy load, needs no path. Give every input that drives a clock gate's enable an input delay, because without one OpenSTA times no clock-gating check at all and reports nothing.
