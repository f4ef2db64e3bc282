# wade-gate

wade-gate is a library of add-on standard cells for sky130_fd_sc_hd rows. Each cell's first stage is a receiver that takes an input from a block on a lower supply, VDDL = VDDH - 0.6 V, through a long-channel pfet_01v8_hvt pull-up. A 1.2 V block can therefore drive the gates, latches and clock gates of a 1.8 V block directly, with no level shifter in front of them.

## Cells

| cell | function | receiver inputs | outputs | size (um) | status |
|---|---|---|---|---|---|
| wg_rxinv_1 | Y = !A | A | Y | 4.14 x 2.72 | drawn, extracted, characterised at tt and ss, specification rows at tt, ss and fs |
| wg_rxnor2_1 | Y = !(A \| B) | A, B | Y | 5.52 x 2.72 | drawn, extracted, characterised at tt and ss, specification rows at tt, ss and fs |
| wg_dlrx2_1 | two latches, transparent while GATE is high | D0, D1 | Q0, Q1 | 7.82 x 5.44 | drawn on the double-height site `wgdbl`, extracted, characterised at tt and ss, specification rows at tt, ss and fs |
| wg_icgrx_1 | clock gate, GCLK = CLK & GATE held while CLK is high | GATE | GCLK | 4.14 x 5.44 | drawn on `wgdbl`, extracted, characterised at tt and ss, specification rows at tt, ss and fs |

The other cells of the plan (the NAND, two more latches and two more clock gates) are listed in `signoff/pending` until they are drawn.

## Setting up

You need a machine with the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, and `magic`, `netgen`, `ngspice`, `klayout`, `openroad`, `sta`, `yosys` and `signoff` on the PATH. `signoff` is the project's sign-off command and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

Build the library (a Python environment in `.venv`, the layouts in `build/gds`, `build/mag` and `build/lef`, the extracted netlists in `build/extracted`, the Liberty files in `build/lib`, the Verilog models in `build/verilog` and the routed block in `build/block`):

    make

Run the tests and the whole sign-off:

    make check

## Make targets

| target | does |
|---|---|
| `layout` | draws every cell into `build/gds`, `build/mag` and `build/lef` |
| `views` | copies the built LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`, which you commit |
| `extract` | `signoff extract signoff/wg.toml`, writing `build/extracted` |
| `lib` | characterises the extracted netlists at both corners into `build/lib` (`JOBS=N` sets the ngspice workers, 2 by default) |
| `verilog` | writes `build/verilog` from the tt Liberty |
| `block` | builds the views, then places and routes the latch array block into `build/block` |
| `route` | the block's flow alone, on the views already built |
| `vddl-nets` | checks that every VDDL port of the routed block reaches only receiver pins |
| `timing` | times the routed block with OpenSTA at tt and ss and fails on any violation or unconstrained endpoint |
| `test` | unit tests, without simulation |
| `test-sim` | the cross-checks that simulate the extracted netlists |
| `signoff` | `signoff run signoff/wg.toml` |
| `check` | `test`, `test-sim`, `block`, `vddl-nets`, `timing` and `signoff` |
| `kit-latch` | extracts the kit's sky130_fd_sc_hd__dlxtp_1 and runs the project's setup and hold search on it beside the kit Liberty's tables (a measurement outside `check`, described on the page The kit's latch under the project's search) |
| `kit-clock-gate` | extracts the kit's sky130_fd_sc_hd__dlclkp_1 and simulates its energy per clock and CLK-to-GCLK delay beside the extracted wg_icgrx_1 in one tt run (a measurement outside `check`, given in the datasheet wg_icgrx_1) |

## Layout

| path | contents |
|---|---|
| `wadegate/` | geometry core, row template, writers, cell generators and the ngspice runner |
| `wadegate/benches/` | the specification benches that signoff runs |
| `wadegate/characterise/` | the characteriser and the device-bin sweep |
| `wadegate/block/` | the VDDL-net check and the timing run of a routed block |
| `flow/` | the flow fragment and hooks that any design using the cells includes |
| `block/` | the latch array's RTL, constraints, flow configuration and VDDL port list |
| `cells/FAMILY/` | hand-written netlists and Verilog models |
| `lef/` | committed LEF of the cells and of the site `wgdbl`, compared with the rebuilt ones on every sign-off run |
| `signoff/` | `wg.toml`, the locked `wg.limits.toml`, `pending`, and `kit_latch.toml`, which only extracts the kit's dlxtp_1 |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
| `doc/` | user guide, block page, device-bin table, review table, run times and the kit latch under the project's search |
