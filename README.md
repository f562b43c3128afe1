# Apsel

Apsel is an upset-hardened, low-standby-leakage register macro for IHP SG13G2 at 1.2 V, and the leaf-cell library (`aplv_`) that it is tiled from. The flip-flops port the guard-gate family of the IRPSFF recovery-path study from 65 nm FD-SOI to SG13G2 bulk. Every cell is drawn by the project's own generators and PCells on a 2.94 um template derived from the kit's rule values.

## 1. Use

The two commands below start from a fresh clone. They create a Python environment in `build/venv` with the pinned packages of `requirements.txt`.

| Command | Does |
|---|---|
| `make` | builds the environment, the cell layouts (`build/gds`), their LEF abstracts (`build/lef`), the extracted netlists (`build/extracted`), the Liberty of each corner (`build/lib`), the Verilog models (`build/verilog`) and the routed demonstration block (`build/block`) with its timing report |
| `make check` | runs the unit tests, then `signoff run signoff/apsel.toml` |
| `make studies` | runs the full SET sweep, the rejection searches, the pass-transistor sizing, the critical-charge tables of aplv_dffpg and the kit's sg13g2_dfrbp_1, the node spacing, aplv_dffpg's constraints at every crossing of supply, temperature and process, and its internal power entries against runs whose writes have finished, outside CI, with reports in `build/studies` (about 15 minutes on two cores before the critical-charge tables, which add about 18 CPU minutes, and the crossings, which add about 60) |

The block is placed and routed by OpenROAD-flow-scripts from `$FLOW_HOME` (default `/opt/orfs/flow`) with a platform that `flow/platform.py` writes into `build/platform` from the library's views (`make platform`). `make block` runs the flow from the netlist to the merged GDS, `make timing` reports its setup and hold slack at tt and ss with OpenSTA, and `make rows` reads its row ends, tap gaps and latch-up tie distances. The platform names its own files relative to its folder, so a copy of it can be used elsewhere. doc/block.md describes the block.

`make views` copies the rebuilt LEF abstracts and Liberty over the committed ones after a layout or characteriser change, then rebuilds the Verilog models from the committed typical Liberty and copies them too. The Liberty is characterised at the corners of the specification (tt at 1.20 V and 25 C, ss at 1.08 V and 125 C) by `python -m apsel.characterise`, one ngspice process a table on each core. The library is specified from 25 C to 125 C, the temperatures of these corners, and not below: at ss, 1.08 V and -40 C the flip-flop's setup could not be measured (Characterisation, section 1).

## 2. Tools

The project needs the following tools on PATH, as the `chip` machines have them.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models, specification rows and rebuilt views |
| KLayout, Magic, Netgen | called by `signoff` |
| ngspice | called by `signoff` and by the characteriser |
| OpenROAD, Yosys, OpenROAD-flow-scripts | the demonstration block |
| Python 3.11 or newer, GNU make, GNU time | the build; the studies use scipy from `requirements.txt` |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`. Only the last line `SIGNOFF PASS` of a signoff run signs a part off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.

## 3. Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| apsel/ | template, size table, cell functions, PCells, diffusion chains, LEF writer with antenna areas, Verilog writer, CDL reader, row and tie readings of a placed block |
| apsel/characterise/ | ngspice runs, measurements and the Liberty writer |
| apsel/studies/ | cross-section model, SET widths, rejection width, pass-transistor sizing, critical charge, node spacing, constraints against the slow-corner Liberty, clock edge energy against the Liberty, and the benches that signoff runs for the specification rows |
| benches/ | plain ngspice decks that signoff runs |
| cells/CELL/ | schematic (CDL), layout generator, LEF and Verilog of one leaf cell |
| lib/ | Liberty, one file per corner |
| signoff/ | sign-off configuration, locked limits, pending list |
| flow/ | platform generator, block netlist and constraints, flow configuration and OpenROAD scripts |
| doc/ | design review, characterisation, studies, demonstration block, CI budget |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (inputs from elsewhere), faults/ (deliberate test bugs) |
