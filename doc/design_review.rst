Design review findings
======================

This table follows every finding of the review of the architecture plan (codes R1 to R7) and every case of the second review of the plan (codes C1 and C2), with the test or run that covers it. A finding whose part is not built yet names the row of ``signoff/pending`` that keeps it open.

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
     - Open for the characteriser, which is not written yet (``wg:liberty`` and ``wg:arcs`` in ``signoff/pending``). The layout, extraction and whole sign-off run of wg_rxinv_1 are timed on 8 and on 2 cores in the page Run times. The first latch is timed again before more cells are added.
   * - R2
     - A step-down VDDLLIMIT search takes about 50 runs at tt and 36 at ss for each cell.
     - serious
     - Bisection on the 10 mV grid between 0.30 V and the stated VDDL, then one run 10 mV below the result.
     - The ``limit_rxinv_1`` bench (8 runs a corner) and its unit tests of the search (a limit at each end of the range, a non-monotonic case, a failed or garbled simulation, the run count), and its comparison with a DC transfer sweep of the extracted netlist.
   * - R3
     - A 5 by 5 delay grid interpolates 9.2% off at a receiver's bend.
     - serious
     - 7 by 7 delay and slew tables.
     - Open for the characteriser (``wg:arcs``).
   * - R4
     - The block flow buffers every VDDL port and may swap cells.
     - serious
     - ``DONT_BUFFER_PORTS = 1``, ``set_dont_touch``, a footprint per cell and an own check of the VDDL nets.
     - Open for the routed block (``block:latch_array`` and ``library:fault:vddl_port_buffer``).
   * - R5
     - The static bound held only at exactly VDDH - 0.6 V.
     - serious
     - Both static figures, at VDDL and at 0.95 VDDL, are specification rows, and the pull-up is sized from the device-bin table.
     - The four static rows of wg_rxinv_1 in ``signoff run``, the comparison of the static figures with a DC operating point of the extracted netlist, the page Receiver device bins and the fault ``pullup_pfet_01v8``, which fails the tt row at 0.95 VDDL (``rxinv_1_static_low_tt``). With the 0.75 um channel a pfet_01v8 pull-up draws about 0.52 nA at tt with its gate at VDDL, inside the 1 nA bound, and 1.48 nA at 0.95 VDDL, which the row catches.
   * - R6
     - Subtracting the load's CV\ :sup:`2` on falling arcs makes rise-plus-fall energy negative.
     - minor
     - Subtract C VDDH\ :sup:`2` only on arcs whose output rises.
     - Open for the characteriser (``wg:arcs``).
   * - R7
     - Half the shifter-path energy is out of reach for a closed clock gate.
     - minor
     - The half-energy stretch applies to data and enable transitions, and a clock gate's closed-gate energy per clock is held to the kit's dlclkp.
     - Open for the study (``study:energy``).
   * - C1
     - A NOR with A at VDDL and B at 0 draws current through one partly-on pull-up while the row holds both inputs at VDDL. The case holds. A NOR with two series pull-ups sized as wg_rxinv_1's draws 0.0066 nA per input at tt with both inputs at VDDL, and 0.025 nA with one input at VDDL and the other at 0, nearly four times as much per input (commit 839ac35, ``pytest -s tests/test_review_cases.py``). At that size both figures are far inside the 1 nA bound.
     - serious
     - The static bench also applies every set of receiver inputs at VDDL with the rest at 0, and prints the worst current per input at VDDL.
     - The static bench prints ``idd_per_input_na`` and ``idd_per_input_low_na`` for every cell, and ``tests/test_review_cases.py`` keeps the NOR case. wg_rxnor2_1 is drawn but has no static bench yet, and its pending row carries the rule that its rows must hold on that figure.
   * - C2
     - Three-point setup and hold tables interpolate across the receiver's bend. The bend is there. At tt with 2.3 fF on Y, wg_rxinv_1's rise delay is 352.8 ps with a 200 ps input ramp, where a straight line between the 10 ps and 500 ps ramps gives 361.4 ps, and its fall delay is 105.2 ps against 101.2 ps (commit 839ac35, ``pytest -s tests/test_review_cases.py``). A setup or hold table built on three slews would carry such an error with one sign or the other.
     - serious
     - Setup, hold and clock-gating tables of receiver pins get the seven data slews of the delay tables, with a direct simulation between grid slews.
     - Open for the characteriser, which is not written yet. The rule is in the reason of the ``wg:arcs`` row of ``signoff/pending``, and ``tests/test_review_cases.py`` keeps the ramp sweep.
