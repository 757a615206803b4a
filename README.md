# pencillayout

pencillayout is a Python library that draws analog primitives for the IHP SG13G2 open PDK in klayout.db, on the kit's own SG13_dev PCell leaves, and composes them into blocks. Every cell has a hand-drawn xschem schematic, and a cell counts as done only when it is clean in the kit's DRC deck, matches its schematic in LVS, and meets its specification on the extracted netlist over corners and mismatch. The first block that the library is built for is a successive-detection log power detector for a PA driver output.

## Commands

On a machine with the tools below, two commands do everything:

| command | what it does |
|---|---|
| `make` | builds every layout (`build/gds/CELL.gds`) and every schematic netlist (`build/netlist/CELL.spice`) from source |
| `make check` | runs the pytest suites, the ring check on the lone guard rings, and `signoff run signoff/primitives.toml`, then prints `signoff/pending` and `tests/misses` |

`make check` fails when any of the three fails. CI runs `bash .ci/run`, which installs the Python packages in `requirements.txt` (and `make` and `patch` from Debian where they are missing) and then calls `make check`.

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

| cell | contents | ports |
|---|---|---|
| `guard_ring_s`, `_m`, `_l` | closed ptap ring (Activ, pSD, one contact row along all four sides, Metal1) around an empty inside of 10 x 10, 20 x 20 and 40 x 30 um | SUB |
| `hbt_array_eb_x2`, `_x4`, `_x8` | npn13G2 fingers (0.07 x 0.9 um emitter) in a row, a 1 x 1.66 um rppd ballast in each emitter, a shorted dummy strip at each end of the ballast row, ptap guard ring | C, B, E, SUB |

In the arrays the emitter of finger k is labelled `EFk` on Metal2, so that a bench can probe each finger on the extracted netlist.

The ballast is 499 ohm at the typical sheet resistance (the kit's PCell gives the same value), which drops 250 mV at 0.5 mA a finger. A schematic-level run made while planning put the least drop for the `ballast_share` row near 150 mV, so the ballast leaves room for the fast corner's low sheet resistance and for self-heating.

The `ballast_share` row holds the worst finger at most 10% above the mean, as mean plus 3 sigma of 20 mismatch samples at 85 C, at the typical, slow and fast corners. Its bench (`benches/share.sp`) draws 0.5 mA a finger from the common emitter with the base at 1.0 V and the collector at `{vdd-0.3}`, so the collector sits 0.3 V below the corner's supply (1.05 V, 1.2 V and 1.35 V).

## Figures

These figures come from `signoff run signoff/primitives.toml` inside `.ci/run` on a clean clone of commit 7eba9e9, on 2026-12-20. Areas and wiring capacitance are Magic's, from the extracted netlists.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| `guard_ring_s` | 127.24 | 0 |
| `guard_ring_m` | 452.84 | 0 |
| `guard_ring_l` | 1291.2 | 0 |
| `hbt_array_eb_x2` | 226.45 | 5.64 |
| `hbt_array_eb_x4` | 431.76 | 12.21 |
| `hbt_array_eb_x8` | 910.41 | 29.43 |

The `ballast_share` row on the extracted `hbt_array_eb_x4` (limit 10%):

| corner | supply | collector | worst finger above the mean |
|---|---|---|---|
| tt | 1.5 V | 1.2 V | 3.87% |
| slow | 1.35 V | 1.05 V | 3.90% |
| fast | 1.65 V | 1.35 V | 3.83% |

With one ballast shorted in schematic and layout (the `shorted_ballast_design` fault) the same bench reads 198% at the fast corner.

The lone guard rings are not through LVS, because `signoff` refuses a schematic with no device. The ring check stands in for them, and `signoff/pending` holds the row.

## Layout of the repository

| path | contents |
|---|---|
| `pencillayout/` | the package: `tech.py` (layers and rules), `leaves.py` (kit PCells), `draw.py` (shared helpers), `primitives/`, `measure/`, `checks/` |
| `layout/` | one KLayout entry script a cell |
| `xschem/` | one schematic a cell |
| `benches/` | ngspice decks that `signoff` runs |
| `signoff/` | `primitives.toml`, the locked limits files and `pending` |
| `tests/` | pytest suites, own inputs in `tests/cases/`, fault patches in `tests/faults/`, known misses in `tests/misses` |
| `doc/` | the design review table and, later, the user guide and datasheets |
