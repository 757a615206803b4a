# pencillayout

pencillayout is a Python library that draws analog primitives for the IHP SG13G2 open PDK in klayout.db, on the kit's own SG13_dev PCell leaves, and composes them into blocks. Every cell has a hand-drawn xschem schematic, and a cell counts as done only when it is clean in the kit's DRC deck, matches its schematic in LVS, and meets its specification on the extracted netlist over corners and mismatch. The first block that the library is built for is a successive-detection log power detector for a PA driver output.

## Commands

On a machine with the tools below, two commands do everything:

| command | what it does |
|---|---|
| `make` | builds every layout (`build/gds/CELL.gds`) and every schematic netlist (`build/netlist/CELL.spice`) from source |
| `make check` | runs the pytest suites, the ring check on every HBT cell and lone guard ring, and `signoff run signoff/primitives.toml`, then prints `signoff/pending` and `tests/misses` |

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
| `hbt_array_bb_x2`, `_x4`, `_x8` | npn13G2 fingers in a row, a 0.5 x 20 um rppd ballast (10.4 kohm) in each base, common emitter on Metal2, a shorted dummy strip at each end of the ballast row, ptap guard ring | C, B, E, SUB |
| `hbt_pair_cc_x1`, `_x2`, `_x4` | two matched npn13G2 devices of one, two or four fingers a side in AB, ABBA and two-row ABBA over BAAB order, a dummy at each row end, ptap guard ring | CA, BA, EA, CB, BB, EB, SUB |
| `hbt_pair_cc_r8` | 1:8 pair for the PTAT core, the single unit A at the centre of a 3 x 3 block, a dummy at each row end, ptap guard ring | CA, BA, EA, CB, BB, EB, SUB |
| `hbt_pair_cn_x1`, `_x2`, `_x4` | common-centroid pair with a common emitter and a neutralising capacitor from each collector to the opposite base, made of 3, 6 or 12 npn13G2 units a side with base and emitter tied, all inside one ptap guard ring | CA, BA, CB, BB, E, SUB |

In the arrays the emitter of finger k (`hbt_array_eb_*`) or its base (`hbt_array_bb_*`) is labelled `EFk` or `BFk`, so that a bench can probe each finger on the extracted netlist.

You call the generators from a layout script that runs under KLayout:

```python
from pencillayout import build, leaves
from pencillayout.primitives.hbt_pair import hbt_pair_cn

layout = leaves.new_layout()
build.write(hbt_pair_cn(layout, "my_stage_pair", 1, units=3))
```

`hbt_array_eb(layout, name, fingers, ballast_width, ballast_length)` and `hbt_array_bb(...)` take 2 to 16 fingers and a ballast strip of 0.5 to 5 um by 0.5 to 50 um (sizes in nm). `hbt_pair_cc(layout, name, fingers, ratio=1)` takes 1, 2 or 4 fingers a side, or one finger with a ratio of 8 or 24 (a 3 x 3 or 5 x 5 block). `hbt_pair_cn(layout, name, fingers, units)` takes 1 to 24 junction units a side, a multiple of the row count, and 3 units a finger by default. A size out of range raises `ValueError` naming the parameter and its range.

The pairs are routed in Metal2 tracks that run over the device ties, with Metal1 drops from collectors and bases and Metal3 drops from the emitters. Rows alternate upright and mirrored, so that two rows share the channel between them. The A and B nets of a pair take mirrored tracks in the two halves of the row and cross over at the centre line. The first drawing of `hbt_pair_cn_x1`, with the tracks next to the emitter pads and no crossover, gave side A 0.98 fF more neutralising capacitance than side B. Moving the outer tracks away from the pads left 0.26 fF, and the crossover leaves under 0.001 fF (runs of the `cn_cap` bench at the typical corner while the cell was drawn).

The dummies of the pairs have their base and emitter on SUB and their collector open. In the first drawing, with the dummy collectors tied to the ring too, Magic had not finished extracting any of the seven pair cells when signoff gave up on it. A copy of `hbt_pair_cc_x1` with only the collector ties removed was extracted in 1 s, and one with only the base ties removed had not finished after 60 s. A dummy carries no current, so the open collector costs nothing electrically.

## Benches

| bench | cell | what it holds | figure |
|---|---|---|---|
| `benches/share.sp` | `hbt_array_eb_x4` | 2 mA drawn from the common emitter, base at 1.0 V, collector at `{vdd-0.3}` | `worst_finger_pct`, the worst finger current above the mean |
| `benches/bb_share.sp` | `hbt_array_bb_x4` | the same bias on the base-ballasted array | `worst_finger_pct` |
| `benches/cc_offset.sp`, `cc_offset_x4.sp` | `hbt_pair_cc_x1`, `_x4` | each side diode-connected and fed 100 uA from `{vdd}` | `offset_mv`, VBE of A less VBE of B |
| `benches/cn_cap.sp` | `hbt_pair_cn_x1` | collectors and bases at `{vdd-0.3}`, so the junction units sit at zero bias, 0.5 mA tail with the tail node held by a large capacitor, AC at 1 GHz on one base at a time | `cn_a_ff`, `cn_b_ff` (the cross capacitance into each collector), `cn_diff_ff`, and `collector_a_ff` (all capacitance on collector A) |

The `ballast_share` row of the specification holds the worst finger of the emitter-ballasted array at most 10% above the mean, as mean plus 3 sigma of 20 mismatch samples at 85 C, at the typical, slow and fast corners. The ballast is 499 ohm at the typical sheet resistance (the kit's PCell gives the same value), which drops 250 mV at 0.5 mA a finger. A schematic-level run made while planning put the least drop for this row near 150 mV, so the ballast leaves room for the fast corner's low sheet resistance and for self-heating.

The other rows are the project's own and sit in `signoff/primitives.toml` with their reasons. The base ballast degenerates a finger by only R/beta (about 21 ohm against 1/gm of 62 ohm at 0.5 mA and 85 C), so the base-ballasted array is held to 20%, not 10%. The pair offsets follow the kit's 10% area sigma for each npn13G2, which gives a sigma of VT x 0.1 x sqrt(2/n) for n fingers a side. One junction unit is 1.8625 fF at zero bias by the npn13G2 model card (cbco, cjc and cjep at Nx = 1), so three units a side give 5.59 fF. The `cn_cap` bench gives exactly that on the schematic at the typical corner (`tests/test_hbt_pair.py` compares the two), and the extracted cell adds about 0.7 fF of wiring.

## Ring check

`python3 -m pencillayout.checks.rings [GDS ...] [--hbt GDS ...]` finds every npn13G2 by its emitter window, junction units included, and passes a device only where a closed ptap ring (Activ and pSD outside NWell, contacts along the whole ring, Metal1 over it, a label on it) encloses the device and its own tie. A device's own tie is never taken for a ring. The ring must lie within 20 um of the device's N+ Activ (SG13G2 Layout Rules, section 7.2, LU.b), because the npn13G2 tie carries no contact. The check prints one line for each ring and each device, and exits non-zero on a missing, open or distant ring, an unreadable or missing GDS, or a file given after `--hbt` that holds no npn13G2. `make rings` gives it every built `hbt_*` cell after `--hbt` and the lone guard rings before it.

## Figures

These figures come from `signoff run signoff/primitives.toml` inside `.ci/run` on a clean clone of commit c12f672, on 2026-12-20. Areas and wiring capacitance are Magic's, from the extracted netlists.

| cell | area (um2) | wiring (fF) |
|---|---|---|
| `guard_ring_s` | 127.24 | 0 |
| `guard_ring_m` | 452.84 | 0 |
| `guard_ring_l` | 1291.2 | 0 |
| `hbt_array_eb_x2` | 226.45 | 5.64 |
| `hbt_array_eb_x4` | 431.76 | 12.21 |
| `hbt_array_eb_x8` | 910.41 | 29.43 |
| `hbt_array_bb_x2` | 517.69 | 13.93 |
| `hbt_array_bb_x4` | 954.08 | 24.62 |
| `hbt_array_bb_x8` | 1894.9 | 50.70 |
| `hbt_pair_cc_x1` | 342.33 | 3.94 |
| `hbt_pair_cc_x2` | 493.78 | 13.23 |
| `hbt_pair_cc_x4` | 705.24 | 29.33 |
| `hbt_pair_cc_r8` | 858.61 | 26.71 |
| `hbt_pair_cn_x1` | 730.41 | 21.97 |
| `hbt_pair_cn_x2` | 1285.8 | 46.06 |
| `hbt_pair_cn_x4` | 1967.8 | 83.30 |

Rows on the extracted cells. A row with samples gives mean plus or minus 3 sigma of 20 mismatch samples, the greater in size; the others are nominal.

| row | cell | limit | tt | slow | fast |
|---|---|---|---|---|---|
| `ballast_share` (85 C) | `hbt_array_eb_x4` | at most 10% | 3.87% | 3.90% | 3.83% |
| `bb_share` (85 C) | `hbt_array_bb_x4` | at most 20% | 14.77% | 13.02% | 16.14% |
| `cc_offset_x1` | `hbt_pair_cc_x1` | within 20 mV | -13.03 mV | -10.75 mV | -15.11 mV |
| `cc_offset_x4` | `hbt_pair_cc_x4` | within 10 mV | 6.20 mV | 4.85 mV | 7.39 mV |
| `cn_side_a` | `hbt_pair_cn_x1` | 5.0 to 7.5 fF | 6.298 fF | 6.679 fF | 5.904 fF |
| `cn_side_b` | `hbt_pair_cn_x1` | 5.0 to 7.5 fF | 6.299 fF | 6.680 fF | 5.905 fF |
| `cn_difference` | `hbt_pair_cn_x1` | within 2 fF | 1.37 fF | 1.47 fF | 1.28 fF |

With one ballast shorted in schematic and layout (the `shorted_ballast_design` fault) the `share` bench reads 198% at the fast corner. With the ring left out of the array code (the `array_without_ring` fault) the ring check fails the rebuilt `hbt_array_eb_x4` and `hbt_array_bb_x4` with "no ring, only its own tie" on every finger.

The ring check passed all 129 npn13G2 devices in the 13 HBT cells. Every device sits 5.03 um from its ring, except in `hbt_pair_cc_r8`, where the distances run from 5.03 to 11.77 um and the middle row is farthest.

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
