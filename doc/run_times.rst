Run times
=========

The CI budget rests on these measured times. Each was taken on an 8-core machine of this project's kind, once with every core and once pinned to two cores with ``taskset -c 0,1``, in a fresh clone with a new Python environment. The library then held wg_rxinv_1 alone.

.. list-table::
   :header-rows: 1

   * - step
     - command
     - 8 cores (s)
     - 2 cores (s)
     - budget on 2 cores
   * - layout and extraction
     - ``make`` (after ``make clean``)
     - 5.0
     - 1.9
     - 2 min
   * - characterisation, wg_rxinv_1 and wg_rxnor2_1 at both corners
     - ``make lib`` (after ``make extract``)
     - --
     - 23.9
     - 20 min for 9 cells
   * - characterisation, with wg_dlrx2_1
     - ``make lib`` (after ``make extract``)
     - --
     - 312.6
     - 20 min for 9 cells
   * - whole sign-off run
     - ``signoff run signoff/wg.toml``
     - 10.9
     - 17.7
     - 28 min
   * - whole CI, empty HOME
     - ``bash .ci/run``
     - 96
     - 114
     - 60 min
   * - whole CI with both receivers and their Liberty, empty HOME
     - ``bash .ci/run``
     - --
     - 217
     - 60 min
   * - whole CI with the routed block, empty HOME
     - ``bash .ci/run``
     - --
     - 443
     - 60 min
   * - whole CI with wg_dlrx2_1 and word 0's latches, empty HOME
     - ``bash .ci/run``
     - --
     - 973
     - 60 min
   * - whole CI with the kit's constraint criterion and a load index per cell, empty HOME
     - ``bash .ci/run``
     - --
     - 805
     - 60 min
   * - block, flow alone
     - ``make route`` (after ``make block``)
     - --
     - 71.4
     - 5 min
   * - block with its views
     - ``make block``
     - --
     - 97.5
     - --
   * - block with word 0's latches, flow alone
     - ``make route``
     - --
     - 85.5
     - 5 min

The layout, sign-off and first CI rows are commit 5da6171, except the 8-core CI run, which is commit 7c57b7b and took its time from ``time``. In the 2-core CI run the unit tests took 5.3 s, the two simulation cross-checks 70 s and the sign-off run about 20 s. The cross-checks read the kit's models through ``.lib``, which costs about 7 s per ngspice process, while signoff's own header includes the corner's model files directly and loads in about 0.3 s. In the 8-core sign-off run the spec benches took 5 s, DRC 6 s, abutment 7 s and the fault 3 s, with checks running side by side.

The second CI row is commit ca4575e in a fresh clone with a read-only copy of shared/ beside it, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, timed with ``/usr/bin/time``. A characterisation run of about 15 s on three workers ran on the same machine during its simulation tests, so the figure may be a few seconds high. In it the unit tests took 14.6 s, the simulation tests 126 s and the characterisation 18.7 s, and the sign-off ended in ``SIGNOFF OPEN`` with only routed and the missing cells' rows open.

Block
-----

The block rows are commit bb52f21 in a fresh clone with a new Python environment, ``taskset -c 0,1 make block`` and then ``taskset -c 0,1 make route``, timed with ``/usr/bin/time`` on an otherwise idle machine. The block then held the read-address decoder alone (page Latch array block). ``make block`` draws, extracts and characterises both cells before it runs the flow. The flow's own log gives 28 s for its 19 stages together. The rest of the 71.4 s lies outside those stage timers and was not broken down. ``make vddl-nets`` took 3.2 s.

The CI row with the latch is commit 5d7c8d2 in a fresh clone with a read-only copy of shared/ beside it, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, timed with ``/usr/bin/time``. It took 973 s and ended in ``SIGNOFF OPEN``. In it the unit tests took 40.3 s, the simulation tests 249 s and the characterisation 316.0 s. In the sign-off run the arcs check took 161 s, most of it on the latch's tables and constraints, and the faults check 93 s.

The last block row is commit e99ec93, ``taskset -c 0,1 make route`` timed with ``/usr/bin/time`` in the working copy, on the views that ``make lib`` had just built. The block then held the decoder and word 0's four wg_dlrx2_1, and CTS built a clock tree on ``GATE0``.

The CI row with the block is commit e9c4561 in a fresh clone with a read-only copy of shared/ beside it, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, timed with ``/usr/bin/time`` on an otherwise idle machine. It took 442.6 s and ended in ``SIGNOFF OPEN``. In it the unit tests took 26.3 s, the simulation tests 140 s and the characterisation 26.4 s. In the sign-off run the faults check took longest, 98 s, because the fault ``vddl_port_buffer`` routes the block again in its copy.

Characterisation
----------------

The characterisation row is commit 925b6c8 in a fresh clone, ``taskset -c 0,1 make lib`` with ``JOBS=2`` (the Makefile's default), on an otherwise idle machine. It took 23.9 s by the characteriser's own clock and 27.2 s for the whole target, which redraws and extracts both cells first. The characteriser includes the corner's model files directly, as signoff does, and runs one ngspice process for each cell and corner.

.. list-table::
   :header-rows: 1

   * - cell
     - transients a corner
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
   * - wg_rxinv_1
     - 98
     - 5.1
     - 5.1
   * - wg_rxnor2_1
     - 224
     - 15.9
     - 13.6

The four processes took 39.7 s of ngspice between them, about 62 ms for each transient with a 10 ps step cap, model load included.

The first latch
---------------

The latch row is commit b964587 in a fresh clone, ``taskset -c 0,1 make extract`` and then ``taskset -c 0,1 make lib`` timed with ``/usr/bin/time`` (the Python environment was linked in from the working copy, so its install is not counted). The whole target took 312.6 s and the characteriser 307.9 s by its own clock. The Liberty files it wrote are byte for byte the committed ones. Each latch process stays open for the whole cell and corner and runs every table, search and leakage point in it.

.. list-table::
   :header-rows: 1

   * - cell
     - transients at tt, ss (in searches)
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
   * - wg_rxinv_1
     - 98, 98
     - 4.3
     - 3.6
   * - wg_rxnor2_1
     - 224, 224
     - 13.0
     - 13.7
   * - wg_dlrx2_1
     - 1,598 (830), 1,696 (928)
     - 244.6
     - 307.8

A latch transient costs about 140 ms in the delay tables and 160 to 210 ms in the searches, more than twice a gate's, because the netlist is larger and each search run waits for the stored level to settle. With both latch corners on the two workers at once, the characteriser's time is the slower corner's. The projection below replaces the earlier estimate with these figures. It counts wg_dlrx2_2 and wg_dlrx2n_1 at the cost of wg_dlrx2_1, and each clock gate, which has one receiver pin and one output, at half of it.

.. list-table::
   :header-rows: 1

   * - cells
     - ngspice time, both corners (s)
   * - wg_rxinv_1, wg_rxnor2_1 (measured)
     - 35
   * - wg_dlrx2_1 (measured)
     - 552
   * - wg_rxnand2_1
     - about 27
   * - wg_dlrx2_2, wg_dlrx2n_1
     - about 1,100
   * - wg_icgrx_1, wg_icgrx_4, wg_icgrxnor_1
     - about 830

That is about 2,550 s of ngspice, or about 21 minutes on two workers, just over the plan's 20 minutes. The clock gates are not drawn, so their share is an estimate. The searches, which take more than half of a latch's time, must get cheaper before the next sequential cells are added.

The kit's setup and hold criterion and a load index per cell
------------------------------------------------------------

This row is the code of commit a480207, ``taskset -c 0,1 make verilog`` with ``JOBS=2`` in the working copy, timed with ``/usr/bin/time`` while two other characterisations ran on other cores. ``make verilog`` redraws, extracts and characterises every cell before it writes the models. The whole target took 245.7 s and the characteriser 243.5 s by its own clock. Each process now first probes the load at which its slowest output transition reaches 1.5 ns, in 6 to 8 runs, and the latch's searches also run one early-edge reference for each D edge, D slew and level of the other D, and one open-GATE reference for each pulse-width search.

.. list-table::
   :header-rows: 1

   * - cell
     - transients at tt, ss (in searches)
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
   * - wg_rxinv_1
     - --
     - 4.2
     - 3.2
   * - wg_rxnor2_1
     - --
     - 7.5
     - 7.9
   * - wg_dlrx2_1
     - 1,950 (1,074), 2,030 (1,162)
     - 202.6
     - 243.4

The gate characteriser does not count its transients. The latch's searches took 113 s at tt and 162 s at ss. The gates now run in one ngspice session each, as the latch does. In the projection above, the latch now stands at about 446 s of ngspice for both corners instead of 552 s.

The CI row with the kit's criterion is commit a480207 in a fresh clone with a read-only copy of shared/ beside it, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, timed with ``/usr/bin/time`` while other simulations ran on other cores. It took 805 s and ended in ``SIGNOFF OPEN``, with only the specification rows of the undrawn cells and the four failing fs rows open. In it the unit tests took 20.6 s, the simulation tests 244 s and the characterisation 272.0 s. In the sign-off run the arcs check took 120 s, the spec check, now with benches at three corners, 134 s and the faults check 67 s.

Half the cost per latch
-----------------------

The latch characteriser now does the same work in about 40% of the ngspice iterations that it took at commit 4092041, which is the third review's dcd20c6 with the kit's setup and hold criterion and the per-cell load index added. The Liberty it writes moved little (see below). These changes make the difference:

- Cases that need the same transient share it, so a GATE rise that moves both outputs is measured once for both arcs.
- Table runs step at a tenth of the output transition that the probe predicts at their load, between 10 and 25 ps, and each input ramp is cut into four pieces where the step could cross it in fewer. Runs end four predicted output transitions past 1 ns instead of 0.06 ns per fF, which is the same at ss and a quarter shorter at tt.
- Quiet edges are run for every side state at the middle slew and for every slew only in the costliest side state.
- The probe aims just past the load at which the transition crosses 1.5 ns instead of growing fourfold, and after its first run keeps the slower level of the other bit for each output edge.
- A later bit's setup, hold and pulse searches start from the first bit's answers, moved by the difference at the point before. Setup rows scale the row above, and hold follows the trend of the window.
- Search runs step at 20 ps and end a quarter of the settle time after the latest crossing that the criterion allows. Pulse runs no longer wait 2 ns more after D moves.

The timing runs below are ``taskset -c 0 python one.py wg_dlrx2_1 CORNER`` (a script outside the project that calls the characteriser's own ``job`` for one cell and corner and asks ngspice for ``rusage traniter`` before the leakage step), one run at a time on an otherwise idle machine. The code of commit 8bb38d6 and that of 4092041 ran in one interleaved series: new tt, new ss, old tt, old ss, then new tt and new ss twice more. The ngspice iterations are the same in every run of one code, while the wall time of identical runs varied by up to 27%, so compare both.

.. list-table::
   :header-rows: 1

   * - corner
     - ngspice iterations, 4092041
     - ngspice iterations, 8bb38d6
     - transients (in searches), 4092041
     - transients (in searches), 8bb38d6
     - wall time, 4092041 (s)
     - wall time, 8bb38d6 (s)
   * - tt_025C_1v80
     - 2,275,110
     - 935,077
     - 1,950 (1,074)
     - 1,508 (802)
     - 247.6
     - 97.8, 116.6, 112.8
   * - ss_100C_1v60
     - 2,651,023
     - 1,026,140
     - 2,030 (1,162)
     - 1,554 (852)
     - 273.9
     - 105.6, 113.1, 134.5

Against the third review's 210 s and 269 s, the medians of 112.8 s at tt and 113.1 s at ss are 54% and 42%. Against the old code in the same series they are 46% and 41%, and by ngspice iterations 41% and 39%. The old code took 210.7 to 247.6 s at tt and 240.8 to 278.8 s at ss in four runs on this machine that day, so the machine ran up to 18% slower than when the 210 s was taken. At tt the half-cost line of 105 s was met in one run of three. Of a tt run's 935,077 iterations, the probe took 31,926, the survey 30,414, the grid 412,880, the quiet edges 48,353, the setup and hold searches 358,789 and the pulse-width searches 63,715 (step counts of commit 8bb38d6 from ngspice's ``rusage`` between the characteriser's steps).

``make views`` on two cores (``taskset -c 0,1``) then took 128.9 s, and the characteriser 125.8 s by its own clock, of which the latch took 104.8 s at tt and 114.6 s at ss on the two workers at once (commit 698b4f8). At commit a480207 ``make verilog``, which also characterises every cell, took 245.7 s and the characteriser 243.5 s.

The Liberty of commit 698b4f8 against that of 4092041, wg_dlrx2_1 at both corners: delays moved by at most 0.52%, transitions by at most 3.3% (the fastest outputs at the lightest load, toward a 2 ps run), energies by at most 1.65%, and setup, hold and pulse widths by at most 2 ps. The two small D rise energies with GATE low at the fastest slew moved from 0.57 to 0.47 fJ at tt and from 0.67 to 0.60 fJ at ss. A 1 ps run gave 0.42 fJ for the first (the set-up leaves about 0.2 fJ of such a figure unsettled). The narrowest setup-plus-hold window stays 6 ps at tt and 15 ps at ss. ``tests/test_characterise_latch_sim.py`` holds D0 to Q0 rise at the fastest slew and the heaviest load (155.68 fF), where the step is 25 ps between the ramp's breakpoints, to a run at a 1 ps step. It gave 1532.77 ps against 1530.93 ps for the delay, 1648.31 against 1648.24 ps for the transition and 20.925 against 21.017 fJ for the energy. The setups and holds between grid slews gave 281.0 against 284 ps, 153.0 against 153 ps, -252.0 against -260 ps and -144.5 against -146 ps (``pytest -s -m sim tests/test_characterise_latch_sim.py`` on the views of commit 698b4f8). signoff's arcs check passed all 132 items.

The whole CI at nine cells
--------------------------

The CI run of commit 1967644 in a fresh clone with a read-only copy of shared/ beside it (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, each line stamped with its time) took 681 s and ended in ``SIGNOFF OPEN`` with only the undrawn cells' rows and the four fs rows open. A simulation-test run with per-test durations shared the machine for its first four minutes. The projection takes each step's cost per cell from that run. The nine cells are three receivers (wg_rxinv_1, wg_rxnor2_1, wg_rxnand2_1), three latches (wg_dlrx2_1, wg_dlrx2_2, wg_dlrx2n_1) and three clock gates. A latch costs what wg_dlrx2_1 costs, wg_rxnand2_1 what wg_rxnor2_1 costs, and a clock gate, which has one receiver pin, one output and half the constraint tables, half a latch in characterisation and signoff's arcs check. Each sequential cell is counted with the latch's simulation cross-checks.

.. list-table::
   :header-rows: 1

   * - step
     - 3 cells, measured (s)
     - 9 cells, projected (s)
     - how it grows
   * - installs
     - 12
     - 12
     - fixed
   * - unit tests
     - 25
     - 75
     - in proportion to the cells
   * - simulation tests
     - 240
     - 700
     - 83 s for each sequential cell (setup and hold between grid slews, the heavy-load check, the latch bench), 22 s for each receiver, 135 s of one-off cross-checks
   * - layout and extraction
     - 2
     - 6
     - in proportion to the cells
   * - characterisation, two workers
     - 145
     - 600
     - 256 s of ngspice for a latch at both corners, 128 s for a clock gate, 10 to 18 s for a receiver, halved by the two workers
   * - block with word 0's latches, VDDL-net check
     - 63
     - 200
     - three times the flow for four words, the clock gates and the read multiplexer, with its timing run
   * - sign-off, arcs
     - 46
     - 190
     - 40 s for a latch, 20 s for a clock gate, 3 s for a receiver
   * - sign-off, logic
     - 32
     - 96
     - in proportion to the cells
   * - sign-off, spec (benches at three corners)
     - 129
     - 390
     - in proportion to the cells
   * - sign-off, faults
     - 64
     - 150
     - five faults, the block fault on a block three times as large
   * - sign-off, other checks
     - 58
     - 174
     - in proportion to the cells
   * - whole CI
     - 681
     - about 2,590
     -

The sign-off rows give each check's own time. signoff runs its checks side by side, with faults last, so here the sign-off took 194 s for 329 s of check time. Counted one after another, the projection is about 2,590 s, or 43 minutes, under the plan's 45. Side by side as in this run, the sign-off at nine cells would take about 600 s and the whole CI about 37 minutes. The simulation tests are the largest share at nine cells, 700 s against the plan's 6 minutes, and are the next step to cut if a sequential cell costs more than projected.

Receivers with an output stage
------------------------------

The receivers now have 1.25 um pull-ups, and wg_rxinv_1 and wg_rxnor2_1 an output stage of the kit's inv_1 drive, so their load index runs to about 156 fF at tt instead of 17 fF. The gate characteriser's old run length, 5 ns plus 1.2 ns per fF after the ramp, was set for the bare receiver and came to 192 ns at the heaviest load. Its table runs now end the probe's longest light-load delay (at least 1 ns) plus 4.1 predicted output transitions, and step at a tenth of the predicted transition of their own output edge, at most 10 ps. The latch's runs start their tail from the probe's longest light-load delay too (1.39 ns at tt, 1.94 ns at ss, where 1 ns had cut D-to-Q runs off before Q crossed), and its table runs step at 15% of the predicted transition of their output edge, from 4.2 ps at the lightest load up to 25 ps.

The times below are ``taskset -c 0-3 make views JOBS=4`` in the working copy, each cell and corner by the characteriser's own clock, with the code of commit eb5e0a5 (old gate rules, latch steps from 10 ps up) and of commit 31fcd26.

.. list-table::
   :header-rows: 1

   * - cell and corner
     - eb5e0a5 (s)
     - 31fcd26 (s)
   * - wg_rxinv_1, tt and ss
     - 25.3, 20.6
     - 3.8, 5.1
   * - wg_rxnor2_1, tt and ss
     - 72.9, 63.0
     - 14.5, 18.5
   * - wg_dlrx2_1, tt and ss
     - 103.4, 115.4
     - 139.7, 142.7
   * - whole target, ``time``
     - 117
     - 145

The latch's tables took 53.1 s and 53.9 s at eb5e0a5 and 84.5 s and 74.6 s at 31fcd26, because its light-load runs now step at 4 to 9 ps. At a tenth of the transition instead of 15% the latch took 1,337,055 ngspice iterations at tt against 1,123,859 (``one.py``, a script outside the project that calls the characteriser for one cell and corner, one run on core 4 and one on core 5 at the same time), for a lightest-load Q rise of 28.39 against 28.57 ps, where 1 ps steps give 28.31 ps. The 0.75 um cell took 935,077 at commit 8bb38d6.

Two CI runs in fresh clones with a read-only copy of shared/ beside them (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, each line stamped with its time) ended in ``SIGNOFF OPEN`` with only the undrawn cells' rows open. Commit 2355502 took 680 s. Commit 12cabb4, whose only change of cost is the latch's setup and hold cross-checks (their bisections start 40 ps either side of the table and their runs last 5.5 ns instead of 7 ns, which gave the same four boundaries, 295, 382, -271 and -377 ps, in 53 s instead of 92 s), took 735 s, because the machine ran slower: the latch's characterisation took 116 and 120 s against 94 and 101 s, and the arcs check 80 s against 57 s. Identical runs on this machine have differed by up to 27%, so the table gives both. The simulation tests, run alone with ``pytest -m sim --durations=0`` on cores 4 and 5, cost 76 s for each sequential cell with the cheaper cross-checks (the four setup and hold searches 53 s, the GATE-to-Q side states, the heaviest and lightest loads, the latch bench), and each sequential cell is counted at that cost.

.. list-table::
   :header-rows: 1

   * - step
     - 2355502 (s)
     - 12cabb4 (s)
     - 9 cells from 12cabb4 (s)
     - how it grows
   * - installs
     - 12
     - 11
     - 11
     - fixed
   * - unit tests
     - 28
     - 29
     - 87
     - in proportion to the cells
   * - simulation tests
     - 267
     - 280
     - 703
     - 80 s for each sequential cell (76 s alone, scaled to this run), 23 s for wg_rxnand2_1, the rest one-off
   * - layout and extraction
     - 2
     - 4
     - 12
     - in proportion to the cells
   * - characterisation, two workers
     - 115
     - 137
     - 560
     - 236 s of ngspice for a latch at both corners, 118 s for a clock gate, 8 s for wg_rxinv_1 and 25 s for each two-input receiver, halved by the two workers
   * - block with word 0's latches, VDDL-net check
     - 60
     - 58
     - 200
     - three times the flow for four words, the clock gates and the read multiplexer, with its timing run
   * - sign-off, arcs
     - 57
     - 80
     - 339
     - 73 s for a latch, 37 s for a clock gate, 3.5 s for a receiver
   * - sign-off, logic
     - 37
     - 30
     - 90
     - in proportion to the cells
   * - sign-off, spec (benches at three corners)
     - 143
     - 142
     - 426
     - in proportion to the cells
   * - sign-off, faults
     - 51
     - 72
     - 169
     - five faults, the block fault on a block three times as large
   * - sign-off, other checks
     - 73
     - 51
     - 153
     - in proportion to the cells
   * - whole CI
     - 680
     - 735
     - about 2,750
     -

Counted one after another, the projection from the slower run is about 2,750 s, or 46 minutes, just over the plan's 45. From the faster run, with the cheaper cross-checks, it is about 2,575 s, or 43 minutes. Side by side as the checks run (the sign-off of 12cabb4 took 214 s for 375 s of check time), the whole CI at nine cells comes to about 37 minutes. The gates' characterisation fell from about 182 s to 42 s by the characteriser's clock, and the latch's rose by about 64 s (both corners, ``make views`` above). The projection is at the 45-minute line, so the next sequential cell must bring a cut with it. The latch's static bench, 34 to 42 s of ngspice at each corner for its 48 held states in one 1 ms run, and the simulation tests are the largest steps that grow with each sequential cell.

Block timing at both corners
----------------------------

The flow now reads the kit's and the library's Liberty at tt and ss, and ``make check`` runs ``make timing`` after the VDDL-net check. In the working copy at commit fdac254, ``taskset -c 0,1 make route JOBS=2`` took 66.5 s, ``make vddl-nets`` 1.5 s and ``taskset -c 0,1 make timing`` 1.1 s for both corners (``/usr/bin/time``). In the CI run below the block, its VDDL-net check and its timing run took 66 s together, against 60 and 58 s for the tt-only flow and the VDDL-net check at 2355502 and 12cabb4.

The CI run of commit b42c19a in a fresh clone with a read-only copy of shared/ beside it (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, each line stamped with its time) took 711 s and ended in ``SIGNOFF OPEN`` with only the undrawn cells' rows open. The latch's characterisation took 136.2 and 136.4 s by the characteriser's clock against 116 and 120 s at 12cabb4, with no change to the latch or its characteriser, so this run of the machine was slower there. The projection follows the rules of section Receivers with an output stage, with this run's costs: 273 s of ngspice for a latch at both corners, half that for a clock gate, 8 s for wg_rxinv_1 and 26 s for each two-input receiver.

.. list-table::
   :header-rows: 1

   * - step
     - b42c19a (s)
     - 9 cells (s)
     - how it grows
   * - installs
     - 12
     - 12
     - fixed
   * - unit tests
     - 25
     - 75
     - in proportion to the cells
   * - simulation tests
     - 244
     - 667
     - 80 s for each sequential cell, 23 s for wg_rxnand2_1, the rest one-off
   * - layout and extraction
     - 2
     - 6
     - in proportion to the cells
   * - characterisation, two workers
     - 157
     - 643
     - halved by the two workers
   * - block, VDDL-net check and timing run at two corners
     - 66
     - 200
     - three times the flow, which now repairs at both corners; the timing run takes about 1 s
   * - sign-off, arcs
     - 95
     - 406
     - 88 s for a latch, 44 s for a clock gate, 3.5 s for a receiver
   * - sign-off, logic
     - 30
     - 90
     - in proportion to the cells
   * - sign-off, spec (benches at three corners)
     - 126
     - 378
     - in proportion to the cells
   * - sign-off, faults
     - 79
     - 186
     - five faults, the block fault on a block three times as large
   * - sign-off, other checks
     - 46
     - 138
     - in proportion to the cells
   * - whole CI
     - 711
     - about 2,800
     -

Counted one after another, the projection from this run is about 2,800 s, or 47 minutes, over the plan's 45. The timing run adds about 3 s at nine cells, and the two-corner flow about 20 s, so the rise against 12cabb4's 2,750 s comes from the slower latch characterisation and arcs check of this run. Side by side as the checks run (the sign-off took 207 s for 376 s of check time), the whole CI at nine cells comes to about 38 minutes. The projection stands over the 45-minute line, so the next sequential cell, the clock gate, must bring a cut with it, and the latch's static bench and the simulation tests remain the largest steps that grow with each sequential cell.

The first clock gate
--------------------

wg_icgrx_1 is characterised by its own module (``wadegate/characterise/clock_gate.py``) in one ngspice process for each corner, on the latch characteriser's grid, survey, search and leakage steps. Its CLK-to-GCLK tables take 150 to 160 transients a corner and its setup, hold and CLK pulse-width searches 474 at tt and 522 at ss. Every race runs at least 10 ns past the CLK edge that closes its latch, because a latch that closes on a half-charged node can take nanoseconds to fall either way (at ss, GCLK once rose 1.8 ns after CLK). That tail costs about 20 s a corner.

.. list-table::
   :header-rows: 1

   * - run
     - tt_025C_1v80 (s)
     - ss_100C_1v60 (s)
     - wg_dlrx2_1 in the same run, tt and ss (s)
   * - one core each, extracted netlist of commit 832d2f8
     - 46.8
     - 46.9
     - --
   * - ``taskset -c 2-7 make views JOBS=6``, commit 9d07412
     - 46.3
     - 47.7
     - 112.8, 114.1
   * - CI of commit a762ac9, two workers on two cores
     - 56.7
     - 68.2
     - 141.7, 144.6
   * - CI of commit 51e2fc2, two workers on two cores
     - 53.2
     - 43.2
     - 102.5, 97.7
   * - CI of commit 0f70ad0, two workers on two cores
     - 58.8
     - 51.0
     - 113.1, 107.2

Each figure is the characteriser's own clock. The clock gate costs 0.40 to 0.50 of the latch in each run, a little under the half that the earlier projections assumed.

Cuts
----

The projection at b42c19a stood at 47 minutes, so these cuts came with the clock gate:

- The static bench no longer holds each case for 1 ms. It runs each history as a transient that ends 20 ns after the last edge, writes every node's voltage, and takes a DC operating point of the held state started from those voltages. Cases that hold the same vector and leave the cell in the same model state share one instance (30 instead of 48 for wg_dlrx2_1). Every figure of the four cells at three corners is the same as with the 1 ms hold within 0.003%, with the same worst state (``signoff sim`` of both benches at a891e82 and 45824b1). wg_dlrx2_1's static bench took 70.7 s of ngspice over the three corners in the CI of a762ac9 and 25.6 s in that of 0f70ad0. ``tests/test_bench_crosscheck.py`` holds the bench against a 1 ms transient hold of one wg_dlrx2_1 state (0.11304 against 0.11305 nA).
- The latch's setup and hold checks between grid slews no longer bisect to the simulated boundary. They check that the criterion is met one tolerance on the safe side of the interpolated table value and missed one tolerance on the other side, in two or three runs instead of about seven, and they fail a table value moved by twice the tolerance either way. Each now takes 3 to 5 s instead of 10 to 13 s.
- The VDDLLIMIT cross-check, the model-set comparison and the second review's cases read the models through plain includes, as signoff does, instead of ``.lib``, which costs about 7 s for each ngspice process. The DC reference of the VDDLLIMIT cross-check keeps ``.lib``, so that check still reaches the models by two routes. Their figures are unchanged, and they take 4, 10 and 2 s instead of 44 to 53, 38 to 50 and 18 s.

The simulation tests took 301 s in the CI of a762ac9 and 138 s in that of 0f70ad0.

The whole CI at nine cells
--------------------------

Three CI runs in fresh clones with a read-only copy of shared/ beside them (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, each line stamped with its time) ended in ``SIGNOFF OPEN`` with only the undrawn cells' rows open. Commit a762ac9 has the clock gate without the cuts, and took 922 s on a slow run of the machine (the latch's characterisation took 141.7 and 144.6 s against 112.8 and 114.1 s in ``make views`` in the same hour). Commit 51e2fc2 has the static bench and the latch check cuts and took 694 s. Commit 0f70ad0 has all three cuts and took 670 s. The projection is from the run of 0f70ad0. It counts wg_dlrx2_2 and wg_dlrx2n_1 at the cost of wg_dlrx2_1, wg_icgrx_4 and wg_icgrxnor_1 at the cost of wg_icgrx_1, and wg_rxnand2_1 at that of wg_rxnor2_1, cell by cell where the run gives each cell's share.

.. list-table::
   :header-rows: 1

   * - step
     - a762ac9 (s)
     - 0f70ad0 (s)
     - 9 cells from 0f70ad0 (s)
     - how it grows
   * - installs
     - 11
     - 10
     - 10
     - fixed
   * - unit tests
     - 39
     - 32
     - 72
     - in proportion to the cells
   * - simulation tests
     - 301
     - 138
     - 282
     - 42 s for each latch and 19 s for each clock gate (shares of a run on two idle cores that took 138 s too), 23 s for wg_rxnand2_1, the rest one-off
   * - layout and extraction
     - 3
     - 3
     - 7
     - in proportion to the cells
   * - characterisation, two workers
     - 231
     - 186
     - 527
     - 220 s of ngspice for a latch at both corners, 110 s for a clock gate, 7 s for wg_rxinv_1 and 28 s for each two-input receiver, halved by the two workers
   * - block, VDDL-net check and timing run at two corners
     - 86
     - 69
     - 207
     - three times the flow
   * - sign-off, arcs
     - 130
     - 99
     - 286
     - 66 s for a latch, 26 s for a clock gate and 3.5 s for a receiver, shared in the ratio of the run of a762ac9
   * - sign-off, logic
     - 78
     - 64
     - 144
     - in proportion to the cells
   * - sign-off, spec (benches at three corners)
     - 154
     - 132
     - 362
     - 81 s of ngspice for a latch, 56 s for a clock gate, 12 s for wg_rxinv_1 and 20 s for each two-input receiver, at this run's 0.78 s of check time for each ngspice second
   * - sign-off, faults
     - 96
     - 100
     - 230
     - the five faults of the plan, with the block fault's route three times as long
   * - sign-off, other checks
     - 100
     - 68
     - 153
     - in proportion to the cells
   * - whole CI
     - 922
     - 670
     - about 2,280
     -

Counted one after another, the projection from the run of 0f70ad0 is about 2,280 s, or 38 minutes, under the plan's 45. Side by side as the checks run (the sign-off took 233 s for 463 s of check time), the whole CI at nine cells comes to about 28 minutes. The run of 51e2fc2 projects to about 36 minutes by the same rules. The slow run of a762ac9, with the saving of each cut taken out at its own speed, projects to about 2,700 s, or 45 minutes, which is at the line. A machine that runs as slowly as it did there leaves no room, so the latch's characterisation, 660 s of ngspice at nine cells and the largest step left, is the next to cut.

Energy runs that end at leakage
-------------------------------

Every run that gives an energy now starts from the operating point of its start state and goes on until the VDDH current is back at leakage, after one 20 ns settle run for each distinct edge. The table gives each cell and corner by the characteriser's own clock, with the code of commit afb4f42 and that of commit 8a446cf run side by side on the extracted netlists of the working copy, one process on each of four cores (``python3 pair.py TREE CELL CORNER`` with ``taskset``, a script outside the project that calls the characteriser's own ``job``).

.. list-table::
   :header-rows: 1

   * - cell
     - afb4f42, tt and ss (s)
     - 8a446cf, tt and ss (s)
     - ratio
   * - wg_dlrx2_1
     - 225.9, 229.0
     - 320.0, 307.3
     - 1.38
   * - wg_icgrx_1
     - 89.5, 94.5
     - 96.5, 109.1
     - 1.12
   * - wg_rxnor2_1
     - 24.5, 27.8
     - 40.4, 42.6
     - 1.59
   * - wg_rxinv_1
     - 7.6, 8.0
     - 9.3, 10.3
     - 1.26

The latch's tables took 133.5 and 115.6 s with the old code and 223.4 and 190.8 s with the new, and its searches are unchanged. Each process also keeps one circuit of about 30 MB for each held state that a run starts from (up to 17 for wg_dlrx2_1).

Two CI runs in fresh clones with a read-only copy of shared/ beside them (``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, each line stamped with its time) ended in ``SIGNOFF OPEN`` with only the undrawn cells' rows open. Commit 8a446cf took 1,289 s while other ngspice runs shared the machine on other cores, and commit c3d48f2, with the same code and the machine otherwise idle, took 1,083 s. The latch took 249.4 and 257.8 s in the first and 244.9 and 243.8 s in the second, against 113.1 and 107.2 s in the CI of 0f70ad0. With the latch now costing 1.38 times what it did, the machine ran about 1.6 times slower than in that run, so these step times are no basis for a projection. In the second run the unit tests took 66 s, the simulation tests 224 s, the characterisation 368 s and the sign-off 297 s. The three energy-window tests took 15.5 s alone on one core (``pytest -m sim --durations=0 tests/test_energy_window_sim.py``).

The projection at nine cells therefore takes the run of 0f70ad0 (section The whole CI at nine cells) and scales its characterisation by the ratios above: 304 s of ngspice for a latch at both corners, 123 s for a clock gate, 9 s for wg_rxinv_1 and 45 s for each two-input receiver, or 690 s on two workers instead of 527 s. With those tests the whole CI at nine cells comes to about 2,460 s, or 41 minutes, counted one after another, under the plan's 45.
