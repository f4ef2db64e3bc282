Latch array block
=================

``wg_latch_array`` carries the library into a placed and routed design. It will become a latch array of 4 words by 8 bits with one clock gate per word. The latches and clock gates are not drawn yet, so the block now holds the read-address decoder alone. OpenROAD-flow-scripts places and routes it on the sky130hd platform and adds the kit's tap and filler cells, and signoff's routed check runs DRC and LVS on its GDS.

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

The ports that arrive at VDDL are listed in ``block/vddl_ports``. The flow configuration and the VDDL-net check both read that file.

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

Building the block
------------------

``make block`` draws and characterises the cells and then runs the flow. ``make route`` runs the flow alone on the views already in ``build/``. Either writes ``build/block/6_final.odb``, ``6_final.gds`` and ``6_final.v``, which are copied out of the flow's own folder only after every stage has passed, and the flow's log goes to ``build/block/flow.log``. The flow reads the built LEF, GDS and tt Liberty of every cell of the library.

The flow's defaults would put kit cells where the receivers must be, so the configuration in ``block/config.mk`` changes them.

.. list-table::
   :header-rows: 1

   * - setting
     - value
     - effect
   * - ``DONT_BUFFER_PORTS``
     - 1
     - no kit buffer on an input port
   * - ``PRE_FLOORPLAN_TCL``
     - ``block/dont_touch.tcl``
     - every wade-gate instance and every VDDL port net is ``set_dont_touch`` before the first repair step
   * - ``DONT_USE_CELLS``
     - the platform's list and every wade-gate cell
     - synthesis and repair never map logic onto a receiver
   * - ``MATCH_CELL_FOOTPRINT``
     - 1 (the platform's)
     - each wade-gate cell has its own ``cell_footprint``, so no cell is swapped
   * - ``OR_SEED``
     - 1
     - a fixed seed for the detailed router
   * - ``DIE_AREA``, ``CORE_AREA``
     - 50 by 50 um, core 5 um inside
     - room for one met4 and one met5 strap of the platform's grid

Note that ``global_connect`` skips instances that are ``dont_touch``. ``block/dont_touch.tcl`` therefore connects VPWR, VPB, VGND and VNB of every instance before it marks them.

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

Every pin in the table is a receiver, and the check passes.

Results
-------

The figures below come from commit bb52f21 in a fresh clone, ``taskset -c 0,1 make block`` followed by ``make vddl-nets`` and ``signoff run signoff/wg.toml --only routed``. Areas and counts are the flow's own report.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - die area
     - 2,500 um\ :sup:`2`
   * - core area
     - 1,506 um\ :sup:`2`
   * - wade-gate cells
     - 2 wg_rxinv_1 and 4 wg_rxnor2_1, 40.0 um\ :sup:`2`
   * - kit buffers added by the flow
     - 3 buf_4 and 2 clkdlybuf4s50_1, 42.5 um\ :sup:`2`
   * - tap cells
     - 16, 20.0 um\ :sup:`2`
   * - filler cells
     - 185
   * - utilisation, fillers excluded
     - 6.8%
   * - setup and hold violations (the flow's own timing at tt)
     - 0
   * - antenna violations (the flow's global router)
     - 0
   * - signoff's routed check
     - both cells used as drawn, DRC clean in Magic and KLayout, 66 devices matched in LVS

The flow put kit buffers on all four word selects, which run at full swing. Its placement repair found two slew and two capacitance violations on those nets, because the wires to the output pins at the die edge load a NOR output, whose ``max_capacitance`` is 6.0 fF at tt. The core is sized for the whole array, so it is almost empty now.

``make block`` took 97.5 s on two cores, of which the flow (``make route``) took 71.4 s against the plan's 5 minutes. The page Run times gives the rest of the CI budget.
