# Apsel

Apsel is an upset-hardened, low-standby-leakage register macro for IHP SG13G2 at 1.2 V, and the leaf-cell library (`aplv_`) that it is tiled from. The flip-flops port the guard-gate family of the IRPSFF recovery-path study from 65 nm FD-SOI to SG13G2 bulk. Every cell is drawn by the project's own generators and PCells on a 2.94 um template derived from the kit's rule values.

## 1. Use

The two commands below start from a fresh clone. They create a Python environment in `build/venv` with the pinned packages of `requirements.txt`.

| Command | Does |
|---|---|
| `make` | builds the environment, the cell layouts (`build/gds`) and their LEF abstracts (`build/lef`) |
| `make check` | runs the unit tests, then `signoff run signoff/apsel.toml` |

`make views` copies the rebuilt LEF abstracts over the committed ones after a layout change.

## 2. Tools

The project needs the following tools on PATH, as the `chip` machines have them.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality, models, specification rows and rebuilt views |
| KLayout, Magic, Netgen, ngspice | called by `signoff` |
| Python 3.11 or newer, GNU make, GNU time | the build |

The IHP SG13G2 kit is read from `$PDK_ROOT/ihp-sg13g2`. Only the last line `SIGNOFF PASS` of a signoff run signs a part off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, with its reason.

## 3. Layout

The repository is laid out as follows.

| Path | Contents |
|---|---|
| apsel/ | template, size table, PCells, LEF writer, CDL reader |
| cells/CELL/ | schematic (CDL), layout generator, LEF and Verilog of one leaf cell |
| signoff/ | sign-off configuration, locked limits, pending list |
| doc/ | design review, CI budget |
| tests/ | unit tests, cases/ (inputs written here), fixtures/ (inputs from elsewhere) |
