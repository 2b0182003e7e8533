# Inclay

Inclay (INtegrator Column LAYout) is a Python library of SKY130 layout primitives and the analog blocks built from them for the column readout of an uncooled microbolometer array. Each cell is described once in Python, drawn by Magic's sky130 device generators, and signed off over corners and mismatch after extraction. The CTIA amplifier is laid out whole as one 34 um column strip (`inclay/blocks/ota.py`, `build/gds/ota.gds`, with its LEF committed as `lef/ota.lef`), placed and routed from eleven signed-off cells: the input pair, the load and bias mirrors, the cascodes and their resistor Rc, the second stage, the beta-multiplier core, the start-up, the two sections of R1 and the Miller capacitor. `signoff run signoff/ota.toml` judges it on the block's extracted netlist at every corner, with its four planted faults. Its schematic (`xschem/ota.sch`) places the same cells through their symbols, and `make test` judges it as well. The cells and the bandgap's own cells (the 1:8 pnp array, the matched resistor array, the mirror row, the two capacitor cells and the start-up) are signed off on their extracted layouts. The 1.2 V bandgap (`xschem/bandgap.sch`, `doc/bandgap.rst`) places its own signed cells and the amplifier, and `signoff run signoff/bandgap.toml` judges its schematic at every corner in both R1 cases until its block is drawn.

On a fresh machine, two commands do all the set-up:

```
make        # builds every layout and netlist from source (creates .venv and installs the Python packages on first use)
make test   # runs pytest, the ring and centroid check, and signoff run on every configuration
```

`make test` also draws the guard-ring cells with the second writer, `inclay/klayout_writer.py`, and reads them back through Magic with `signoff run signoff/writer.toml --only drc,lvs,pex`. `make layout WRITER=klayout` draws those cells with it in the main build. `make test` runs `signoff run signoff/ota.toml` on the block's extracted netlist, which is the configuration's default, and then the same benches on the amplifier's schematic with `signoff sim ... --schematic` (`build/signoff/ota_schematic`), which is no sign-off and fails only on a missed binding row, because `signoff run` fails every row of a design with no layout. It then checks the amplifier's Verilog-A model against the extracted run (`make behavioural`) and writes the CACE datasheet on the schematic (`make datasheet-build SOURCE=schematic`). `make test` also runs `signoff run signoff/bandgap.toml` on the bandgap's schematic, which ends `SIGNOFF OPEN` while the bandgap has no layout. `make sizing` prints the amplifier's and the bandgap's sizing reports, and `make study` reruns the design attempts and the corner tables of `doc/ota.rst`. These targets also run outside CI: `make crossings` runs the amplifier at the sixteen crossings of the specification's ranges on the schematic and on the block's extraction, `make mc` runs its offset bench with 300 mismatch samples on both and writes `doc/ota_offset_mc.txt` and `doc/ota_offset_mc_layout.txt`, `make plan` draws the block's plan view and lists its cells and the wiring capacitance of its routes, `make pnp-error` splits the pnp array's dVBE error into its terms and runs it over the branch current (`doc/bandgap_pnp_error.txt`), `make table` writes the datasheet table of the last `signoff run signoff/ota.toml`, `make bandgap-table` writes the bandgap's sizing report and its rows at every corner from the last `signoff run signoff/bandgap.toml` (`doc/bandgap_sizing.txt`, `doc/bandgap_table.rst`), `make study-settling` runs the settling bench on the schematic with the studies of its tail: the mechanism (`python3 -m study.settling mechanism`) and the loop gain over the output's range (`python3 -m study.settling range`), `make study-bandgap` runs the bandgap's studies on its schematic (`python3 -m study.bandgap loop`, `check`, `mismatch`, `attempts` and `stretch`: the loop at every corner, the mismatch spread with each contributor's share and the sizing attempts, and the shares of the line regulation and the noise) and writes the tables of `doc/bandgap.rst`, and `make crossings-bandgap` runs the bandgap at the sixteen crossings of the specification's ranges (`doc/bandgap_crossings.rst`).

The sign-off is the machine's `signoff` command, which the project needs and does not contain. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, and it is not a sign-off.

## Tools

These versions are the ones on the build machine.

| Tool or package | Version | Used for |
| --- | --- | --- |
| SKY130 PDK (sky130A, open_pdks) | 1.0.493 | models, Magic technology, xschem symbols, DRC decks |
| Magic | 8.3.629 | device generators, layout, GDS |
| netgen | 1.5.321 | LVS, through `signoff` |
| ngspice | 45 | benches |
| xschem | 3.4.7 (the nearest served to 3.4) | the amplifier's schematic, bench schematics and netlists |
| KLayout | 0.30.8 (application), 0.30.14 (Python module) | DRC through `signoff`, the geometry check |
| OpenVAF | OpenVAF-reloaded | the amplifier's Verilog-A model, `build/models/ota.osdi` |
| signoff | 1.6c | DRC, LVS, extraction, benches at every corner, faults |
| Python | 3.11.7 | the library |
| numpy, scipy, pytest, pytest-xdist, klayout | 2.4.6, 1.17.1, 9.2.0, 3.9.0, 0.30.14 | installed into `.venv` by `make`; pytest runs on two workers |
| cace, matplotlib | 2.13.0, 3.11.2 | the amplifier's datasheet (`make datasheet`), installed into `.venv` by `make` |

xschem needs `$HOME/.xschem` to exist, and `make netlists` creates it.

## Using the amplifier in a column

The amplifier comes with four views, described in the Views section of `doc/ota.rst`.

| View | File | Made by |
| --- | --- | --- |
| layout | `build/gds/ota.gds` | `make layout` |
| abstract | `lef/ota.lef` | Magic's `lef write` in the layout build; sign-off holds the committed copy to the one just built |
| symbol | `xschem/ota.sym` | hand-written; its pins follow the LEF and `signoff/ota.toml` (`tests/test_views.py`) |
| behavioural model | `models/ota.va`, with its parameters at each corner in `models/ota_params.csv` | OpenVAF compiles it in `make`; `make model-params` fits the table to the last sign-off run |
| datasheet | `doc/ota_datasheet.md` | `make datasheet` |

Place the amplifier as a macro of class BLOCK, 34.00 um wide and 965.09 um tall, with its origin at the lower left corner. Its vdd and vss rails run on met1 across the full width at the top and bottom edges (vdd outermost, 1.5 um wide, 0.5 um apart), so strips placed side by side join their rails by abutment. `inp`, `inn` and `out` are met3 pins at the top edge. The LEF's obstructions cover the block's li1 and met1 to met4, and it draws nothing on met5, so route across the block on met5 only.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `inclay/` | technology values, the Magic Tcl writer, the klayout.db writer and the GDS comparison that holds the two together, the netlist writer and the build |
| `inclay/primitives/` | one file per primitive cell |
| `inclay/checks/` | the geometry check (ring closure, ring labels and common centroid) and the operating-point check |
| `inclay/sizing/` | the amplifier's design steps, its operating-point prediction, the beta-multiplier formulas and the bandgap's resistor sizing |
| `inclay/bench.py`, `inclay/bandgap_bench.py`, `inclay/card.py`, `inclay/spice.py`, `inclay/mim_bench.py` | the amplifier's and the bandgap's bench runners, the resistor card coefficients, the netlist reader and the MiM array's unit bench |
| `benches/`, `xschem/` | bench schematics, the amplifier's schematic and the cell symbols |
| `models/`, `lef/`, `cace/` | the amplifier's Verilog-A model and its parameter table, its committed LEF, and its CACE datasheet with the bench templates |
| `study/` | the amplifier's design attempts, corner and crossing tables, offset report and datasheet table for its design page, the pnp array's error terms, and the bandgap's table of rows |
| `signoff/` | one configuration per design, the locked specification and the open list `signoff/pending` |
| `tests/` | pytest, with project-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | the user guide |

`make` writes everything under `build/`: Magic scripts in `build/tcl`, layouts in `build/mag` and `build/gds`, LVS netlists in `build/netlist`, the geometry declarations in `build/geometry`, schematic netlists in `build/xschem`, and bench decks in `build/benches`.

## Releases

A release is cut only when `signoff run --release` passes on every configuration and `signoff/pending` is empty. A row that analysis and three recorded attempts show out of reach stays in `signoff/pending` with its best figure, and it blocks the release like any other row.
