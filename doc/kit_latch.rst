The kit's latch under the project's search
==========================================

The kit's transparent-high latch, sky130_fd_sc_hd__dlxtp_1, was run through the project's latch characteriser, and its setup and hold tables are shown here beside the ones in the kit's Liberty files. The search uses the kit's own criterion, which the kit Liberty states as ``violation_delay_degrade_pct : 10``. Setup is the latest D edge before GATE falls at which the D-to-Q delay grows by at most 10% over that of an early D. Hold is the earliest D edge after GATE falls at which the stored Q moves by at most 10% of VDDH. The window is setup plus hold. The page shows how that criterion lands on a library that was characterised with it.

This is a measurement. No test, bound or sign-off check reads it, and ``make check`` does not run it.

How the figures were made
-------------------------

The netlist is the kit's own layout (its ``.mag``), extracted by ``signoff extract`` against the kit's CDL as schematic, with the configuration ``signoff/kit_latch.toml``. That configuration is only for this extraction. Its ports come out in the CDL's order: D, GATE, VGND, VNB, VPB, VPWR, Q. The characteriser sees the cell as one latch bit (D to Q) with a full-swing D and no receiver, so D and GATE both swing from 0 V to VDDH.

Every run includes the kit's device models from ``libs.tech/combined``, the section of the corner's process, as every project characterisation does. The edges are straight ramps, delays run from 50% to 50% and slews from 20% to 80%, which is also what the kit Liberty states. The search steps in 1 ps at a load of 0.5 fF, the first load of the kit's index. The tables span GATE slews of 0.01, 0.5 and 1.5 ns (rows) by D slews of 0.01, 0.5 and 1.5 ns (columns). The characteriser also runs its delay and energy tables, on the load index that its probe finds for the cell at each corner, but those are not compared here. The probe puts the load at which Q's slowest transition reaches 1.5 ns at 141.57 fF at tt and 103.13 fF at ss, so its load index ends at 155.72 fF and 113.45 fF. The kit's tt Liberty gives a max_capacitance of 160.2 fF. The committed Liberty of wg_dlrx2_1, whose output stage is the same size, ends its load index at 155.68 fF and 113.38 fF on the same models.

The figures below are commit fb36914, ``taskset -c 6,7 make kit-latch`` with the default ``JOBS=2``, so both corners ran side by side, one ngspice process each. They replace the figures of commit a480207: the latch characteriser has since changed where each search starts, where a race ends and where an input ramp is cut into steps, and every setup, hold and window entry moved by at most 3 ps. The kit's columns are the same.

.. list-table::
   :header-rows: 1

   * - corner
     - characteriser (s)
   * - tt_025C_1v80
     - 27.2
   * - ss_100C_1v60
     - 28.6

The whole target, extraction included, took 36.4 s.

Running it yourself
-------------------

Run ``make kit-latch``. It extracts the kit cell into ``build/extracted`` and then runs ``python -m wadegate.characterise.kit_latch``, which characterises both corners in ``build/kit_latch/CORNER``, writes each comparison to ``comparison.txt`` there and prints it. Give ``--corner NAME`` for one corner. The command stops with an error that names what is missing when PDK_ROOT, the kit, a kit Liberty file, the cell or one of its tables, or the extracted netlist is not there, before any simulation starts.

Each printed entry reads ``ours / kit (ours - kit)`` in ps, and the last lines give the largest difference of each kind.

Typical corner
--------------

Values are in ps, the project's search first and the kit Liberty's after it, at the same slews.

.. list-table::
   :header-rows: 1

   * - table
     - D
     - GATE (ns)
     - D 0.01 ns
     - D 0.5 ns
     - D 1.5 ns
     - kit, D 0.01 ns
     - kit, D 0.5 ns
     - kit, D 1.5 ns
   * - setup
     - rise
     - 0.01
     - 205
     - 278
     - 293
     - 195
     - 280
     - 312
   * - setup
     - rise
     - 0.5
     - 104
     - 171
     - 183
     - 106
     - 190
     - 220
   * - setup
     - rise
     - 1.5
     - 39
     - 97
     - 105
     - 47
     - 127
     - 156
   * - setup
     - fall
     - 0.01
     - 35
     - 207
     - 408
     - 37
     - 197
     - 366
   * - setup
     - fall
     - 0.5
     - -154
     - 18
     - 215
     - -137
     - 23
     - 188
   * - setup
     - fall
     - 1.5
     - -374
     - -204
     - -10
     - -313
     - -155
     - 7
   * - hold
     - rise
     - 0.01
     - -196
     - -270
     - -285
     - -184
     - -270
     - -303
   * - hold
     - rise
     - 0.5
     - -75
     - -149
     - -162
     - -85
     - -170
     - -202
   * - hold
     - rise
     - 1.5
     - 55
     - -20
     - -33
     - 3
     - -84
     - -116
   * - hold
     - fall
     - 0.01
     - -26
     - -200
     - -402
     - -26
     - -187
     - -357
   * - hold
     - fall
     - 0.5
     - 164
     - -11
     - -210
     - 148
     - -13
     - -179
   * - hold
     - fall
     - 1.5
     - 387
     - 213
     - 15
     - 326
     - 166
     - 2
   * - window
     - rise
     - 0.01
     - 9
     - 8
     - 8
     - 11
     - 10
     - 9
   * - window
     - rise
     - 0.5
     - 29
     - 22
     - 21
     - 21
     - 20
     - 17
   * - window
     - rise
     - 1.5
     - 94
     - 77
     - 72
     - 50
     - 43
     - 39
   * - window
     - fall
     - 0.01
     - 9
     - 7
     - 6
     - 11
     - 10
     - 9
   * - window
     - fall
     - 0.5
     - 10
     - 7
     - 5
     - 11
     - 10
     - 9
   * - window
     - fall
     - 1.5
     - 13
     - 9
     - 5
     - 14
     - 11
     - 9

At tt the two agree within 4 ps on every window of a falling D and within 8 ps on a rising D up to a GATE slew of 0.5 ns. With a GATE slew of 1.5 ns the window of a rising D is 33 to 44 ps wider here. There the hold of a rising D is 52 to 83 ps longer than the kit's, and its setup only 8 to 51 ps shorter. Setup differs by at most 61 ps, for a falling D at a GATE slew of 1.5 ns and a D slew of 0.01 ns.

Slow corner
-----------

The kit's ss_100C_1v60 Liberty uses a different grid from its tt file. Its constraint tables are taken at 0.01, 2.5 and 5 ns for both GATE and D, so the only point that both tables hold is the one with both slews at 0.01 ns. The kit's values are listed at its own grid positions, with its GATE slew in a column of its own, and must not be read as values at the project's slews.

.. list-table::
   :header-rows: 1

   * - table
     - D
     - GATE (ns)
     - D 0.01 ns
     - D 0.5 ns
     - D 1.5 ns
     - kit GATE (ns)
     - kit, D 0.01 ns
     - kit, D 2.5 ns
     - kit, D 5 ns
   * - setup
     - rise
     - 0.01
     - 342
     - 486
     - 618
     - 0.01
     - 427
     - 928
     - 1157
   * - setup
     - rise
     - 0.5
     - 212
     - 351
     - 479
     - 2.5
     - 209
     - 683
     - 900
   * - setup
     - rise
     - 1.5
     - 154
     - 281
     - 398
     - 5
     - 235
     - 661
     - 868
   * - setup
     - fall
     - 0.01
     - 78
     - 286
     - 548
     - 0.01
     - 81
     - 718
     - 1020
   * - setup
     - fall
     - 0.5
     - -142
     - 67
     - 326
     - 2.5
     - -600
     - 24
     - 314
   * - setup
     - fall
     - 1.5
     - -437
     - -228
     - 30
     - 5
     - -906
     - -284
     - -2
   * - hold
     - rise
     - 0.01
     - -321
     - -467
     - -602
     - 0.01
     - -397
     - -906
     - -1137
   * - hold
     - rise
     - 0.5
     - -175
     - -322
     - -455
     - 2.5
     - -84
     - -597
     - -826
   * - hold
     - rise
     - 1.5
     - -32
     - -179
     - -314
     - 5
     - 29
     - -479
     - -714
   * - hold
     - fall
     - 0.01
     - -60
     - -271
     - -536
     - 0.01
     - -57
     - -699
     - -1003
   * - hold
     - fall
     - 0.5
     - 162
     - -52
     - -314
     - 2.5
     - 628
     - -5
     - -297
   * - hold
     - fall
     - 1.5
     - 458
     - 245
     - -18
     - 5
     - 941
     - 308
     - 20
   * - window
     - rise
     - 0.01
     - 21
     - 19
     - 16
     - 0.01
     - 30
     - 22
     - 20
   * - window
     - rise
     - 0.5
     - 37
     - 29
     - 24
     - 2.5
     - 125
     - 86
     - 74
   * - window
     - rise
     - 1.5
     - 122
     - 102
     - 84
     - 5
     - 264
     - 182
     - 154
   * - window
     - fall
     - 0.01
     - 18
     - 15
     - 12
     - 0.01
     - 24
     - 19
     - 17
   * - window
     - fall
     - 0.5
     - 20
     - 15
     - 12
     - 2.5
     - 28
     - 19
     - 17
   * - window
     - fall
     - 1.5
     - 21
     - 17
     - 12
     - 5
     - 35
     - 24
     - 19

At the common point, both edges of the window of a rising D lie later than the kit's. Setup is 85 ps shorter and hold 76 ps longer, so the window is 21 ps here and 30 ps in the kit. For a falling D, setup and hold each lie 3 ps earlier than the kit's, and the window is 18 ps against 24 ps.

What differs between the two
----------------------------

- The kit Liberty's constraint groups carry ``sim_opt : "runlvl=5 accurate=1"``, which are HSPICE options, not ngspice's. The file does not say which simulator, device models or netlist made it, so whether those match the ones used here cannot be shown.
- The project's netlist is Magic's extraction of the kit's layout with wiring capacitance, as ``signoff extract`` writes it.
- At ss, ngspice's model check reports ``Eta0 = -0.0286127 is negative`` for the four nfet_01v8 of W 0.42 um and L 0.15 um in this cell (x4, x9, x13 and x17). This was seen in a one-off operating point of the extracted netlist at ss with the model check on, which ``make kit-latch`` does not run. The characteriser runs with the model check off, as every project characterisation does, so these figures come from that bin without a complaint. The page Receiver device bins lists the same bin.
- The kit's ss delay tables reach 5 ns of input slew and 0.341807 pF of load, while its D and GATE pins give a ``max_transition`` of 1.5 ns.
