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

The layout, sign-off and first CI rows are commit 5da6171, except the 8-core CI run, which is commit 7c57b7b and took its time from ``time``. In the 2-core CI run the unit tests took 5.3 s, the two simulation cross-checks 70 s and the sign-off run about 20 s. The cross-checks read the kit's models through ``.lib``, which costs about 7 s per ngspice process, while signoff's own header includes the corner's model files directly and loads in about 0.3 s. In the 8-core sign-off run the spec benches took 5 s, DRC 6 s, abutment 7 s and the fault 3 s, with checks running side by side.

The second CI row is commit ca4575e in a fresh clone with a read-only copy of shared/ beside it, ``HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run``, timed with ``/usr/bin/time``. A characterisation run of about 15 s on three workers ran on the same machine during its simulation tests, so the figure may be a few seconds high. In it the unit tests took 14.6 s, the simulation tests 126 s and the characterisation 18.7 s, and the sign-off ended in ``SIGNOFF OPEN`` with only routed and the missing cells' rows open.

Block
-----

The block rows are commit bb52f21 in a fresh clone with a new Python environment, ``taskset -c 0,1 make block`` and then ``taskset -c 0,1 make route``, timed with ``/usr/bin/time`` on an otherwise idle machine. The block then held the read-address decoder alone (page Latch array block). ``make block`` draws, extracts and characterises both cells before it runs the flow. The flow's own log gives 28 s for its 19 stages together. The rest of the 71.4 s lies outside those stage timers and was not broken down. ``make vddl-nets`` took 3.2 s.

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

The four processes took 39.7 s of ngspice between them, about 62 ms for each transient with a 10 ps step cap, model load included. The projection for the whole library below counts the transients that each cell family will need at that cost. The latch and clock-gate counts assume the plan's grids (7 by 7 delay tables, 7 data slews by 3 clock slews for constraints on receiver pins) and about five secant runs for each setup, hold and pulse-width point. Their transients are longer than a gate's, so they are counted at twice the cost. None of these cells is drawn yet, so the projection is an estimate, not a measurement.

.. list-table::
   :header-rows: 1

   * - cells
     - transients a cell and corner
     - ngspice time, both corners (s)
   * - wg_rxinv_1, wg_rxnor2_1 (measured)
     - 98 and 224
     - 40
   * - wg_rxnand2_1
     - about 224
     - about 30
   * - wg_dlrx2_1, wg_dlrx2_2, wg_dlrx2n_1
     - about 1,250 each
     - about 930
   * - wg_icgrx_1, wg_icgrx_4, wg_icgrxnor_1
     - about 530 each
     - about 390

That is about 1,400 s of ngspice, or about 12 minutes on two workers, inside the plan's 20 minutes. The first latch must be timed again before more cells are added.
