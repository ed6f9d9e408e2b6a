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
| `make` | installs the Python packages, builds every layout and netlist from source into `build/`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`, then the specification table (`spec/table.md`, which signoff writes once a bench of the specification has run) |
| `make test` | the same with pytest first, which is what CI runs (`.ci/run`) |
| `make build` | builds every layout and netlist from source into `build/gds` and `build/spice` only |

## Primitives

| Generator | Module | Parameters |
|---|---|---|
| MOS unit with dummies | `kulmo.primitives.mos.mos_unit` | device (nfet_01v8, pfet_01v8, nfet_01v8_lvt), w per finger, l, fingers, dummies per side, body tap |
| Guard ring | `kulmo.primitives.ring.guard_ring` | inner cell, p+ ring in the substrate or n+ ring in an nwell, clearance, width |
| Tap and well stitching | `kulmo.primitives.stitch.tap_stitching` | rows of pfet units, spacing |

Layouts use a database unit of 1 nm, and every coordinate lies on the kit's 5 nm grid. A dimension off the grid or under its design rule raises ValueError naming the parameter, its value and the rule, before any cell is made. Layer numbers are in `kulmo/sky130/layers.py` and rule values in `kulmo/sky130/rules.py` under the kit's rule names.

The MOS unit places its fingers in one row, source first, with the drains strapped on a met1 bus above the row, the sources on a bus below it and the gates on a met1 strap over a poly bar at the top. Dummies at both ends take the net of the diffusion next to them and have their gates on the source, so they are off and LVS drops them. With `tap=True` a body tap row lies below the source bus. Fingers wider than 14.17 µm get a second tap row above the gate strap, joined to the first by met1 on the left, and fingers wider than 28.045 µm are refused, because two rows cannot reach them. Ports d, g, s and b are labelled on met1 in the top cell.

A unit drawn with `tap=False` is an inner cell, to be placed in a guard ring or a tap stitching. On its own it fails the latch-up rules (and nwell.4 for a pfet), and its body pin b is in the netlist but on no drawn shape.

Magic measures the latch-up rules LU.2 and LU.3 from a tap's licons and grows them in steps that add up to 14.915 µm, not 15 µm, so every generator keeps each diffusion within 14.915 µm of a tap's licon row.

A guard ring is drawn around any built cell and becomes the body of that cell. An n+ ring lies in an nwell that covers the ring and everything inside it. The ring alone must reach every diffusion of the inner cell, so an inner cell too large in both directions is refused. Taps inside the inner cell are not counted. Tap stitching places pfet units in rows under one nwell and puts an n+ tap row below the first row, above the last and between two rows wherever a diffusion would lie beyond the reach of the tap row below it. The tap rows are joined by a met1 strap on the left.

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

Sizes are fingers × width per finger / length. Units of 1 and 2 dummies a side are both among them.

## Repository

| Folder | Contents |
|---|---|
| kulmo/ | the library: sky130/ (layers and rules), primitives/, templates/ (netlist templates), catalogue.py, build.py |
| signoff/ | configurations, copies of the locked limits, pending |
| doc/ | design review |
| tests/ | pytest |
| build/ | everything built, ignored by git |
