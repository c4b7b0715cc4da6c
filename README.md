# Zocal

Zocal is a library of current-mode logic (CML) slices for IHP SG13G2, drawn on the kit's npn13G2 HBTs and rppd resistors, with an hv PMOS mirror in the bias reference. Every slice has the same height, rails and Metal2 track grid, so slices abut into a row. The cells drawn so far are the D latch `zc_latch_x1`, the flip-flop `zc_dff_x1`, the divide-by-2 `zc_div2_x1`, the buffer `zc_buf_x1`, the bias reference `zc_bias` and the empty slice `zc_slice_empty`, with the primitives they are built from. The divide-by-2/4/8 prescaler and the other cells of the plan follow.

## Set-up

On a fresh machine these two commands do all the set-up:

```sh
make          # builds every view from source and runs the sign-off
make test     # runs the tests, rebuilds every view, runs the sign-off whole and prints the open items
```

Both make the Python 3.12 virtual environment in `.venv` from `requirements.txt` and `requirements-nodeps.txt` on first use (with `uv`, from the machine's pyenv Python 3.12.1). `.ci/run` installs the Debian packages it calls and runs `make test`.

The project needs these tools on the machine: `signoff`, KLayout, Magic, ngspice, netgen, OpenSTA and Yosys (which `signoff` calls) and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`. `signoff` is the sign-off. A run is signed off only when its last line reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending` with its reason, and nothing there is signed off.

`make` and `make test` run two configurations, `signoff/zocal.toml` (the cells) and `signoff/arrays.toml` (the sweep sheet and the abutment arrays), and always end by printing both verdicts, one a line. The library is signed off only when both of these last two lines read `SIGNOFF PASS`.

## Layout of the repository

| path | contents |
|---|---|
| `tech/slice.toml` | the slice template: height, track grid and map, rails, tap strip, HBT rows, edge table |
| `tech/metal.toml` | the kit's metal sheet resistances and current limits used by the rail check |
| `zocal/pdk.py` | finds the kit, loads its SG13_dev PCells, reads its layer map |
| `zocal/pcells/` | the `Zocal` PCell library (`klayout.db.PCellDeclarationHelper`), and the hv PMOS mirror that zc_bias draws |
| `zocal/frame.py` | the rails, the VEE tap strip and tap columns and the guard ties, shared by slices and the end cap |
| `zocal/slice.py` | the slice routines: tracks, edge pins, Metal3 lanes, and the frame drawn through `zocal/frame.py` |
| `zocal/cells/` | one generator per cell, assembled with gdsfactory, and the latch core that the latch, flip-flop and divider share |
| `zocal/arrays.py` | abutment arrays and their schematics, composed from `tests/cases/junctions.toml` |
| `zocal/array_benches.py` | writes the array testbenches `benches/array_*.sp` from one table, all but the start-up deck `benches/array_bias_div2.sp`, which is written by hand |
| `zocal/sweep.py` | the sweep sheet `zc_sweep` with every grid point of `tests/cases/sweep.toml`, and its schematic |
| `zocal/checks/rails.py` | the rail check: current share and density per layer, vias per rail |
| `zocal/checks/swing.py` | measured swing against tail current times the hand-computed load, within 10% |
| `zocal/checks/nets.py` | traces the metal of a slice for its VEE guard tracks, which signoff does not judge |
| `zocal/checks/hbt.py` | the HBT-limit check: every HBT's terminal voltages and currents from a bench run against `tech/hbt_limits.toml` |
| `zocal/checks/density.py` | the rppd current-density check, 1.2 mA/µm of drawn width |
| `zocal/checks/ramp.py` | the HBT-limit check over a supply ramp: every HBT of every cell that a run places, forward V_BC from the moment VCC reaches 3.135 V |
| `zocal/checks/toggles.py` | counts how often an output pair changes sides in each whole clock period of a run, and the lowest trial frequency from which a divider changes once a period |
| `zocal/checks/coupling.py` | the coupling check: clock and switching wires against both wires of each pair on the extracted netlist, and output pairs traced for neighbouring tracks in the GDS |
| `zocal/kitconst.py` | the kit-constants study: the values that ihp-gdsfactory hard-codes, read from its source files, against the kit's model library, DRC rule table, PyCell files and layer properties |
| `tests/cases/kit_constants.toml` | the pairs that the kit-constants study compares, each with its file and symbol on both sides |
| `zocal/characterise/` | the characteriser (ngspice on the netlist from `signoff extract`), and the Liberty, Verilog and datasheet writers |
| `tech/characterise.toml` | thresholds, table grids and search settings of the characteriser |
| `lib/` | Liberty at tt, ss and ff, written by the characteriser, committed and compared with each rebuild. The max_transition of every input, and the default for outputs, is the slowest edge of the tables. Each datasheet states how the delay arcs are measured |
| `verilog/` | behavioural Verilog, generated from `lib/zocal_tt.lib` so that its delays are Liberty's |
| `doc/datasheets/` | one page a cell, generated from the sign-off run's spec table and the Liberty files |
| `cdl/` | schematics, written from the circuit |
| `lef/` | LEF abstracts written by Magic, committed and compared with each rebuild |
| `benches/` | ngspice testbenches that `signoff` runs on extracted netlists |
| `signoff/` | the `signoff` configurations, the specification rows and the pending list |
| `studies/` | schematic-level runs of the design-review cases, the forced-V_RE run, the latch divider, the bias reference candidates and the resistor and follower tables |
| `doc/` | the slice template, supply and levels, the design review, and the kit-constants report `doc/kit_constants.rst` (generated) |
| `tests/` | pytest, the cell parameter tables (`tests/cases`) and the fault patches (`tests/faults`) |

## Make targets

| target | what it does |
|---|---|
| `gds` | writes `build/gds/CELL.gds` for every cell |
| `lef` | writes `build/lef/CELL.lef` with Magic's `lef write` |
| `arrays` | writes the abutment arrays, the sweep sheet and their schematics to `build/`, and names the arrays that wait for a slice |
| `array-benches` | regenerates the committed array testbenches `benches/array_*.sp` |
| `views` | all of the above |
| `extract` | `signoff extract` of every characterised cell into `build/extracted/` |
| `characterise` | the ngspice runs of the characteriser, `JOBS` at a time (default: the number of cores) |
| `lib` | writes `build/lib/zocal_tt.lib`, `zocal_ss.lib` and `zocal_ff.lib` from those runs |
| `verilog` | writes `build/verilog/` from the committed `lib/zocal_tt.lib` |
| `commit-views` | copies the rebuilt LEF and Liberty files into `lef/` and `lib/` and regenerates `verilog/` |
| `datasheets` | writes `doc/datasheets/` from the last sign-off run |
| `rails` | the rail check on every slice |
| `nets` | the net trace of the empty slice |
| `signoff` | `signoff run` on `signoff/zocal.toml` and `signoff/arrays.toml`, whole, then both verdicts |
| `swing` | the swing check on the figures of that run |
| `hbt-study` | the HBT-limit check on the extracted latch with V_RE forced to 0.56 V (passes) and 0.50 V (must be flagged) |
| `coupling` | the coupling check on every cell whose case table has a `[coupling]` table; a cell's misses are held open only by a row `coupling:CELL` in `signoff/pending` |
| `divider-study` | two extracted latches as a divider: top input frequency at tt and ss with at least 200 mV on Q, and a top clock that must agree with the latch's toggle rate within a factor of 1.5 |
| `div2-study` | zc_div2_x1 driven by zc_buf_x1 at the top frequency of the sign-off run and 1 GHz above it, judged over 20 output periods: it must divide at the top and fail above it |
| `bias-study` | the two bias reference candidates on schematic: V_RE over corners, temperature and supply at a full row's tail bases, and at 2.45 V on a supply ramp (`studies/bias_reference/results.md`) |
| `kit-constants` | compares the resistor sheet values, rule values and layer numbers hard-coded in ihp-gdsfactory 2.0.1 with the kit's files and rewrites `doc/kit_constants.rst`; differences are reported and never judged |
| `pytest` | the unit tests alone |

GDS, extracted netlists and simulation output stay in `build/` and are never committed. The committed LEF and Liberty files are rebuilt by every run and compared by `signoff` (`[[rebuilt]]`), and a test compares `verilog/` with the generator's output on the committed Liberty.

## Packages

`requirements.txt` pins klayout 0.30.12, gdsfactory 9.51.0 and what they pull in. gdsfactory 9.51 needs klayout 0.30.9 or newer, so the machine's KLayout 0.30.8 is not the one that the Python code imports. ihp-gdsfactory and klayout-pex are not installed yet, because nothing built so far reads them.
