# Kulmo

Kulmo is a Python library of layout primitives for the SkyWater SKY130 process (sky130A), drawn with klayout.db. Each generator takes a klayout.db Layout and parameters in µm and returns the cell, its ports and a SPICE subcircuit rendered from the same parameters, so that LVS compares two independent views. The library is proved on a 4-way time-interleaved charge-sampling front end for a 1 GS/s digitizer, which a receiver lab takes as reusable IP.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice 45 | simulation on the kit's models |
| Magic and netgen | extraction and LVS, run by `signoff` |
| KLayout with the sky130A deck | DRC, run by `signoff`, and the klayout Python module for drawing |
| Python 3.11 | the library and its tests |

The kit is found under `PDK_ROOT` with `PDK=sky130A`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the list of unmet items.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | installs the Python packages, builds every layout and netlist from source into `build/`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`, compares pair_e's gate capacitance with the hand calculation (`make hand`), then prints each configuration's specification table (`build/signoff/NAME/spec/table.md`, which signoff writes once a bench of the specification has run) |
| `make test` | the same with pytest first, which is what CI runs (`.ci/run`) |
| `make build` | builds every layout and netlist from source into `build/gds` and `build/spice` only |

## Primitives

| Generator | Module | Parameters |
|---|---|---|
| MOS unit with dummies | `kulmo.primitives.mos.mos_unit` | device (nfet_01v8, pfet_01v8, nfet_01v8_lvt), w per finger, l, fingers, dummies per side, body tap |
| Guard ring | `kulmo.primitives.ring.guard_ring` | inner cell, p+ ring in the substrate or n+ ring in an nwell, clearance, width |
| Tap and well stitching | `kulmo.primitives.stitch.tap_stitching` | rows of pfet units, spacing |
| Common-centroid pair | `kulmo.primitives.centroid.pair` | device, w per finger, l, fingers per unit, pattern (ABBA, ABBA-BAAB or any centred pattern), dummies per row end, body taps |
| Current mirror | `kulmo.primitives.centroid.mirror` | device, w per finger, l, fingers per unit, ratio m:n of reference to output units, dummies per row end, body taps |

Layouts use a database unit of 1 nm, and every coordinate lies on the kit's 5 nm grid. A dimension off the grid or under its design rule raises ValueError naming the parameter, its value and the rule, before any cell is made. Layer numbers are in `kulmo/sky130/layers.py` and rule values in `kulmo/sky130/rules.py` under the kit's rule names.

The MOS unit places its fingers in one row, source first, with the drains strapped on a met1 bus above the row, the sources on a bus below it and the gates on a met1 strap over a poly bar at the top. Dummies at both ends take the net of the diffusion next to them and have their gates on the source, so they are off and LVS drops them. With `tap=True` a body tap row lies below the source bus. Fingers wider than 14.17 µm get a second tap row above the gate strap, joined to the first by met1 on the left, and fingers wider than 28.045 µm are refused, because two rows cannot reach them. Ports d, g, s and b are labelled on met1 in the top cell.

A unit drawn with `tap=False` is an inner cell, to be placed in a guard ring or a tap stitching. On its own it fails the latch-up rules (and nwell.4 for a pfet), and its body pin b is in the netlist but on no drawn shape.

Magic measures the latch-up rules LU.2 and LU.3 from a tap's licons and grows them in steps that add up to 14.915 µm, not 15 µm, so every generator keeps each diffusion within 14.915 µm of a tap's licon row.

A guard ring is drawn around any built cell and becomes the body of that cell. An n+ ring lies in an nwell that covers the ring and everything inside it. The ring alone must reach every diffusion of the inner cell, so an inner cell too large in both directions is refused. Taps inside the inner cell are not counted. Tap stitching places pfet units in rows under one nwell and puts an n+ tap row below the first row, above the last and between two rows wherever a diffusion would lie beyond the reach of the tap row below it. The tap rows are joined by a met1 strap on the left.

A common-centroid pair places units of an even number of fingers on one diffusion per row, so that every unit begins and ends on a source column and its neighbours share it. The pattern gives the units of each row from the left, rows joined by `-` from the bottom, and a pattern whose A and B units differ in number or centroid is refused. The source columns have vias to a met2 strap along each row. Side A leaves the row at the top, with its drains on a met1 bus and its gates on a poly bar strapped in met1, and side B leaves at the bottom on the mirror image of the same routes. Both buses span the same drain columns and both gate bars span every unit finger, so the two sides see the same wiring. In a two-row pattern such as ABBA-BAAB the second row is the first turned half a turn with A and B exchanged, and the nets of the top routes are joined on met2 at the left while those of the bottom routes are joined at the right, so the whole cell turns into itself with A and B exchanged. The left dummies are contacted in the bottom gate band and the right ones in the top band, both on the source. With `tap=True` a tap row lies on both sides of every row, and a finger wider than 27.66 µm is refused because the two tap rows no longer reach its middle. Ports da, db, ga, gb and b are on met1 and s on met2.

A current mirror is the same row with the reference units (R) leaving at the top and the output units (O) at the bottom, one gate bar at the top for all units, and every reference drain column carried up into the gate strap. The units form a palindrome (1:4 is OOROO and 2:3 is ORORO), so both groups are centred on the row. A ratio with two odd terms has no such palindrome, so every unit is then split into two halves, which needs a multiple of 4 fingers per unit (1:1 is ORRO of half units). Ports ref (the gate and the reference drain), out, s and b.

## Signed-off cells

`kulmo/catalogue.py` lists the cells that `make build` writes and `signoff/primitives.toml` judges, and a test keeps the two lists equal.

| Cell | Content |
|---|---|
| nmos_a, nmos_b, nmos_c | nfet_01v8 units: 2 × 1 µm / 0.15 µm, 4 × 2 µm / 0.5 µm, 8 × 5 µm / 1 µm |
| pmos_a, pmos_b, pmos_c | pfet_01v8 units: 2 × 1 µm / 0.15 µm, 4 × 3 µm / 0.5 µm, 6 × 4 µm / 1 µm |
| nlvt_a, nlvt_b, nlvt_c | nfet_01v8_lvt units: 1 × 0.42 µm / 0.15 µm, 4 × 1 µm / 0.15 µm, 3 × 2 µm / 0.5 µm |
| nmos_w, pmos_w | nfet_01v8 and pfet_01v8 units of 2 × 20 µm / 0.15 µm, each with two tap rows |
| ring_nmos, ring_pmos, ring_nlvt | a p+ ring around an nfet_01v8 unit, an n+ ring around a pfet_01v8 unit, a p+ ring 0.455 µm wide at 0.5 µm clearance around an nfet_01v8_lvt unit |
| taps_a, taps_b, taps_c | 1 row of 2, 2 rows of 2 and 4 rows of 2 pfet_01v8 units, the last with an inner tap row |
| pair_a, pair_b, pair_c | ABBA pairs with units of 2 × 1 µm / 0.15 µm (nfet_01v8), 2 × 2 µm / 0.5 µm (nfet_01v8_lvt) and 4 × 4 µm / 1 µm (pfet_01v8) |
| pair_d, pair_e, pair_f | ABBA-BAAB nfet_01v8 pairs with units of 2 × 1 µm / 0.15 µm, 2 × 2 µm / 0.25 µm (the front end's input pair, 16 µm a side) and 4 × 5 µm / 1 µm |
| mirror_a, mirror_b, mirror_c | nfet_01v8 1:1 with units of 4 × 2 µm / 1 µm, nfet_01v8 1:4 with units of 2 × 1 µm / 0.5 µm, pfet_01v8 2:3 with units of 2 × 4 µm / 1 µm |

Sizes are fingers × width per finger / length. Units of 1 and 2 dummies a side are both among them, and pair_c, pair_f and mirror_c have 2 dummies at each row end.

## Benches

| Bench | Deck | Figure |
|---|---|---|
| pair | `benches/pair.sp`, written by `benches/pair_deck.py` from the catalogue | `cap_skew_pct`, printed by `kulmo/measure/pair.py` for every pair cell |
| mirror | `benches/mirror.sp` | each mirror's output current and its error against the drawn ratio, judged by no row and run with `signoff sim signoff/primitives.toml mirror` |

The pair bench holds every pin of each pair cell on a DC source (gates and drains at vdd/2, source and body on their rail) and adds 1 V of AC at 10 MHz to one node at a time, on its own instance, so the current into that node is its whole capacitance to the rest of the cell after extraction. `cap_skew_pct` is the larger of the drain skew (da against db) and the gate skew (ga against gb), each the absolute difference in percent of the mean of the two sides. The post script also prints each cell's four capacitances on a comment line. `python3 -m kulmo.measure.hand FOLDER` compares pair_e's gate capacitance in a tt run folder with a hand calculation (gate area times the kit's oxide capacitance, overlap and the extracted wiring on ga), and `make` and `make test` run it on the last sign-off run. doc/centroid.rst gives the figures of both benches and the hand calculation.

## Repository

| Folder | Contents |
|---|---|
| kulmo/ | the library: sky130/ (layers and rules), primitives/, measure/ (bench post scripts and the hand calculation), templates/ (netlist templates), catalogue.py, build.py |
| benches/ | ngspice decks and the script that writes the pair deck |
| signoff/ | configurations, copies of the locked limits, pending |
| doc/ | design review, the common-centroid pair and mirror |
| tests/ | pytest |
| build/ | everything built, ignored by git |
