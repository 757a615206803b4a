# pencillayout

pencillayout is a Python library that draws analog primitives for the IHP SG13G2 open PDK in klayout.db, on the kit's own SG13_dev PCell leaves, and composes them into blocks. Every cell has a hand-drawn xschem schematic, and a cell counts as done only when it is clean in the kit's DRC deck, matches its schematic in LVS, and meets its specification on the extracted netlist over corners and mismatch. The first block that the library is built for is a successive-detection log power detector for a PA driver output.

## Commands

On a machine with the tools below, two commands do everything:

| command | what it does |
|---|---|
| `make` | builds every layout (`build/gds/CELL.gds`) and every schematic netlist (`build/netlist/CELL.spice`) from source |
| `make check` | runs the pytest suites, the ring check on every HBT cell, detector cell and lone guard ring, and `signoff run` on `signoff/primitives.toml` and `signoff/logdet.toml`, then prints `signoff/pending` and `tests/misses` |

`make check` fails when any of the three fails.

The Python packages in `requirements.txt` live in a virtual environment under `build/venv`, which `make check` creates on its first run with `python3 -m venv` and fills with pip. You can make it alone with `make venv`. The Makefile puts `build/venv/bin` first on the path of every tool it starts, so the tests, the ring check and the benches' post scripts all run in it. On Debian the system Python refuses a plain `pip install` ("externally-managed-environment"), and it cannot make a virtual environment until python3-venv is installed:

```
sudo apt-get install python3-venv
make check
```

CI runs `bash .ci/run`, which installs `make`, `patch` and `python3-venv` from Debian where they are missing, makes the virtual environment and then calls `make check`. It works with an empty HOME, because it points HOME at `build/home` when there is none it can write.

## Tools

The project needs KLayout, xschem 3.4, ngspice 45, Magic, netgen, the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`), and the `signoff` command. `signoff` is the project's sign-off. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

| check | made by |
|---|---|
| DRC | `signoff`, with the kit's KLayout DRC deck |
| LVS | `signoff`, with Magic extraction and netgen (the kit's KLayout LVS deck is not run, so no KLayout LVS result is claimed) |
| extraction | `signoff`, with Magic; the benches simulate Magic's extracted netlist |
| specification rows | `signoff`, running the project's benches in `benches/` |
| guard ring presence | the project's ring check, `pencillayout/checks/rings.py` |

The layout scripts run as `klayout -zz -r layout/CELL.py` with `KLAYOUT_PATH` at the kit's `libs.tech/klayout`, which the Makefile sets. Note that the shell's `$PDK` may name another kit; the Makefile sets `PDK=ihp-sg13g2` for every tool it starts.

## Cells

| cells | primitive | ports |
|---|---|---|
| `guard_ring_s`, `_m`, `_l` | lone ptap guard ring | SUB |
| `hbt_array_eb_x2`, `_x4`, `_x8` | npn13G2 fingers with an rppd ballast in each emitter | C, B, E, SUB |
| `hbt_array_bb_x2`, `_x4`, `_x8` | npn13G2 fingers with an rppd ballast in each base | C, B, E, SUB |
| `hbt_pair_cc_x1`, `_x2`, `_x4`, `hbt_pair_cc_r8` | common-centroid npn13G2 pair, and the 1:8 pair of the PTAT core | CA, BA, EA, CB, BB, EB, SUB |
| `hbt_pair_cn_x1`, `_x2`, `_x4` | neutralised npn13G2 pair with junction capacitors from each collector to the opposite base | CA, BA, CB, BB, E, SUB |
| `hbt_pair_nx2`, `_nx3`, `_nx4` | neutralised npn13G2 pair for the detector stage, one junction unit of 2, 3 or 4 emitters a side and a replica of one side for the tail mirror | CA, BA, CB, BB, E, CR, BR, ER, SUB |
| `hbt_rect_x2`, `_x4`, `_x8` | rectifier triplet: npn13G2 input devices A and B and a reference device of 2, 4 or 8 units on one emitter | C, BA, BB, CR, BR, E, SUB |
| `res_array_x2`, `_x4`, `_x8`, `_x16` | two rppd resistors, one strip each side by side or interdigitated, with dummy strips | A1, A2, B1, B2, SUB |
| `cap_bank_x2`, `_x4`, `_x8` | two common-centroid cap_cmim capacitors inside a ring of dummy units | TA, TB, BOT, SUB |
| `cap_pair_100f`, `_200f`, `_300f` | two separate cap_cmim capacitors of about 100, 200 and 300 fF, each plate brought down to Metal2 | TA, BA, TB, BB, SUB |
| `mos_mirror_n1`, `_n4`, `_p1`, `_p4` | sg13_lv_nmos and sg13_lv_pmos mirrors of ratio 1 and 4 | IN, OUT, S, SUB (nmos) |
| `mos_mirror_n1s`, `_n8s` | sg13_lv_nmos mirrors of ratio 1 and 8 with the gates on G and the input drain on IN alone | IN, G, OUT, S, SUB |

Every cell has a tap ring around it: an ntap ring in the NWell of the pmos mirrors, and a ptap guard ring on all the others. `doc/primitives.rst` is the user guide: how you call each generator, its parameters and their ranges, a picture of each primitive, and the area, wiring capacitance and characterisation figures of every cell from a named sign-off run. `make images` redraws the pictures in `doc/images/` from the built GDS.

## Benches

Each bench is an ngspice deck in `benches/` that `signoff` runs on the extracted cells at every corner, feeding the cell from `{vdd}`.

| bench | cells | figures |
|---|---|---|
| `share.sp`, `bb_share.sp` | `hbt_array_eb_x4`, `hbt_array_bb_x4` | worst finger current above the mean |
| `cc_offset.sp`, `cc_offset_x4.sp` | `hbt_pair_cc_x1`, `_x4` | VBE offset, each side diode-connected at 100 uA |
| `cn_cap.sp`, `nx_cap.sp` | `hbt_pair_cn_x1`, `hbt_pair_nx3` | neutralising capacitance of each side at zero bias, their difference, and all the capacitance on one collector, from the 1 GHz component of a transient |
| `res_ratio_x2.sp`, `_x4`, `_x8`, `_x16` | `res_array_*` | ratio error of A to B, and the resistance of A |
| `cap_ratio.sp` | `cap_bank_*` | capacitance of A and B, their ratio error, and the coupling between the top plates |
| `cap_pair.sp` | `cap_pair_*` | capacitance of A and B at 1 GHz, their difference, each plate to SUB, and A to B |
| `mirror_n.sp`, `mirror_p.sp` | `mos_mirror_n1`, `_n4`, `_p1`, `_p4` | current error with the output near either rail and at the input's voltage |
| `mirror_split.sp` | `mos_mirror_n1s`, `_n8s` | current error with both drains held at 0.25 V and at 0.6 V, and the input current that the gate loop settles at |
| `rect_share.sp` | `hbt_rect_x4` | share of the tail that A and B carry with every base at one level |
| `stage.sp` | `logdet_stage`, `logdet_tap` | gain at 1 GHz and droop to 6 GHz of a stage loaded by a second stage and the taps, and its tail current against eight times its reference |
| `tap_current.sp` | `logdet_tap` | current into SUM at rest and with a large input, the share of the tail, and the tail against four times its reference |
| `bias.sp` | `logdet_bias` | each reference current at 27 C, its drift to the run's temperature (the PTAT references against T, the zero-TC ones times an rppd resistance), its change between the corner's supply and 1.5 V, and the stage references' match |
| `bias_startup.sp` | `logdet_bias` | time for each stage and tap reference to settle after a 1 us supply ramp from the held zero-current state, and the start-up device's current after start |

The `ballast_share` row is the specification's, in the locked `signoff/primitives.limits.toml`. Every other row is the project's own, with its reason beside it in `signoff/primitives.toml`.

The lone guard rings are not through LVS, because `signoff` refuses a schematic with no device. The ring check stands in for them, and `signoff/pending` holds the row.

## Detector study

Three of the detector's cells are drawn, in `signoff/logdet.toml`: the limiting stage `logdet_stage`, the rectifier tap `logdet_tap` and the bias cell `logdet_bias`, each built only of primitives. Each has own rows on its extracted netlist (`benches/stage.sp`, `benches/tap_current.sp`, `benches/bias.sp` and `benches/bias_startup.sp`), and the bias cell carries the locked start-up limits until the top cell exists. `signoff/bias_study.toml` runs the bias benches at the crossings, outside CI. The stage's droop from 1 to 6 GHz is far outside the window that the intercept shift row asks of it, and `signoff/pending` holds that row. The top cell is not drawn yet. `doc/logdet_study.rst` gives the limiting chain, how it was found, the stage as drawn and the bias cell. `python3 -m pencillayout.logdet.sizing --table` writes the sizing table `pencillayout/logdet/sizing_table.txt` from the npn13G2 table, which `python3 -m pencillayout.logdet.characterise` writes. `python3 -m pencillayout.measure.conformance CURVE.csv` fits a swept curve with the header `pin_dbm,vout_v,idd_ma` and prints the conformance figures, and `--pair CURVE_1GHZ.csv CURVE_6GHZ.csv` prints the intercept shift. The cross-checks of the sizing model against ngspice run in `tests/test_sizing.py`, and they take about four minutes of the pytest run.

## Layout of the repository

| path | contents |
|---|---|
| `pencillayout/` | the package: `tech.py` (layers and rules), `leaves.py` (kit PCells), `draw.py` (shared helpers), `primitives/`, `measure/` (post scripts, the conformance fit), `checks/` (the ring check), `logdet/` (the detector's cells, sizing model, successive-detection model, npn13G2 table and study netlists), `compose.py` (placing primitives and wiring between their ports) |
| `layout/` | one KLayout entry script a cell |
| `xschem/` | one schematic a cell |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | `primitives.toml`, `logdet.toml`, the locked limits files and `pending` |
| `tests/` | pytest suites, own inputs in `tests/cases/`, fault patches in `tests/faults/`, known misses in `tests/misses` |
| `doc/` | the user guide to the primitives (`primitives.rst`, with its pictures and their script in `images/`), the detector sizing study (`logdet_study.rst`) and the design review table |
