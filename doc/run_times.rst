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

All rows are commit 5da6171, except the 8-core CI run, which is commit 7c57b7b and took its time from ``time``. In the 2-core CI run the unit tests took 5.3 s, the two simulation cross-checks 70 s and the sign-off run about 20 s. The cross-checks read the kit's models through ``.lib``, which costs about 7 s per ngspice process, while signoff's own header includes the corner's model files directly and loads in about 0.3 s. In the 8-core sign-off run the spec benches took 5 s, DRC 6 s, abutment 7 s and the fault 3 s, with checks running side by side.

Characterisation is not written yet, so its 20-minute share is not measured. It must be timed on two cores for the first receiver and again for the first latch before more cells are added.
