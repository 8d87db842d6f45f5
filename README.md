# grosize

grosize sizes, generates and signs off passive CMOS rectifiers on SKY130 for 13.56 MHz tags. Its first block is rect4, the reconfigurable four-transistor full-wave bridge of A Reconfigurable Passive RF-to-DC Converter for Wireless IoT Applications (sections II and III). Each cell is a typed Rust struct whose fields are its sizes, and it writes its own ngspice netlist, GDS and LEF.

## Set-up

```
make
make test
```

`make` builds grosize and writes every view of the default design into `build/`. That is `designs/rect4.sized.toml` where the sizer has written it, and the target `designs/rect4.toml` before. It then has signoff extract each laid-out cell and writes the reduced view that the sign-off simulates into `build/reduced/`. `make test` runs Clippy, the unit tests, the tests of `grosize gen` on bad designs, the guard-ring check, the OpenROAD read of the LEF views, the tests of our checks and bench routines, and the whole sign-off.

## Tools

The project needs the machine's SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), OpenROAD, a Rust toolchain with Clippy, and `signoff`, the sign-off command. signoff judges what we build against the locked specification in `signoff/rect4.limits.toml`. Only a run that ends in SIGNOFF PASS is signed off. Items that are not met yet, and parts that are not built yet, stand in `signoff/pending` with their reasons.

## Commands

| command | does |
|---|---|
| `grosize gen designs/rect4.toml` | writes the schematic netlists into `build/cells/`, GDS into `build/gds/`, LEF into `build/lef/` and the probe list into `build/benches/` |
| `grosize size designs/rect4.toml --jobs 7` | sizes rect4 from the target and the `[size]` table of the design file and writes `designs/rect4.sized.toml` (`make size`) |
| `grosize reduce build/extracted/rect4_mp.spice --merge-fingers --out build/reduced/rect4_mp.spice` | reduces Magic's RC netlist of one cell (`make reduced` for every laid-out cell) |
| `make compare-extraction` | holds the reduced views of the cells and of the whole rect4 to Magic's full netlists at tt_27 and ff_85, outside CI |
| `make update-views` | copies the built netlists and LEF over the committed ones in `cells/` and `views/` |
| `make check-rings` | runs the guard-ring check on the power cells and the mode network |
| `make pictures` | renders the built GDS of the mode network and of rect4 into `docs/pictures/` for the design notes |
| `make check-lef` | reads every committed LEF view into OpenROAD after the kit's technology LEF, and fails on any warning or error |
| `make lint` | runs Clippy with warnings as errors |
| `make budget` | measures the cost of a simulated microsecond on the schematic, the full extraction and its reductions |
| `make study-startup` | starts rect4 from 0 V at 1 mW and 0.5 mW at all 15 corners with the mode network and the previous one |
| `make study-range` | runs the range bench at every corner through `signoff/rect4_studies.toml`, outside the sign-off |
| `make study-vpeak` | finds every mode at 2 mW and names the device with the largest terminal voltage, at tt_27, ss_m40, sf_m40, fs_m40 and ff_85 (the script takes any corners) |
| `signoff sim signoff/rect4.toml pce --corner tt_27 --schematic` | one bench at one corner, while working |

## Benches

| bench | deck or command | prints |
|---|---|---|
| pce | `benches/pce.sp` | pce_alls_1mw, vout_alls_1mw, amp_alls_1mw |
| pce678 | `benches/pce678.sp` | the same at 6.78 MHz |
| startup | `benches/startup.sp` | t90_us, vout_final |
| draw | `benches/draw.sp` | i_mode_ua, decode_errors |
| balance | `benches/balance/balance.py` | err_0p5mw_pct, err_2mw_pct |
| sweep | `benches/sweep.sp`, then `benches/post/sweep.py` | pce_best_0p5mw, pce_best_1mw, pce_best_2mw, pce_best_min, gain_hybrid_pts, vpeak_2mw, unsettled_points |
| range | `benches/range.sp`, then `benches/post/range.py` | dr_db with its peak and edges, range_unsettled_points |

The benches share the fixture `benches/lib/fixture.sp` and the held steady-state routine `benches/lib/steady.ctl`, which a deck includes inside its own `.control` block. The startup and sweep benches start the block from 0 V with `benches/lib/start.ctl`, and the sweep and range benches take the modes and their hand guesses from `benches/lib/modes.ctl`. The draw bench uses `benches/lib/decode.ctl` with the points beyond the rails of `benches/lib/rail_points.ctl`, and solves with KLU where the other benches keep Sparse. The decks run under signoff, which supplies the kit's models, vdd and the cells. Sweep and range benches describes the sweep and range benches, the search and their cost. The range bench is not in `signoff/rect4.toml`, because at 15 corners it costs more than CI can give it, and `make study-range` runs it instead.

`grosize gen` reads and checks the whole design before it writes anything: names, sizes against the kit's model bins, the finger cap, the strap widths, and the area of the power devices against the area row of the specification table that the design file names under `limits`. A bad design stops it with one line that names the file, the key and the cause. It writes the views into a fresh folder and only then swaps `cells/`, `gds/`, `lef/` and `benches/` under `build/` for the new ones.

`grosize size designs/rect4.toml` sizes the bridge for the target of the design file. It runs a particle swarm of the `[size]` table over the widths and lengths of the power devices, their finger width and three scales of the mode network's pass devices, and scores each candidate by its worst normalised margin over the rows of the specification table, from held steady states at the sizing corners (`benches/size.sp`) and the DC points of the draw bench. It stops after its count of evaluations and writes the winner as `designs/rect4.sized.toml`, which `make` then builds in place of the target. Sizing describes the search, its runs and the margins of the sized design.

`grosize reduce` reads the flat RC netlist of one cell that `signoff extract` writes and writes a smaller netlist of the same cell. It eliminates every node that carries no device terminal and no port, moves the capacitance of each such node to its most conductive neighbour, and drops resistors that lie beside a path of a thousandth of their value. With `--merge-fingers` it first shorts the terminals of each device's fingers together, which is the view that the sign-off simulates. A netlist that it cannot read in full stops it with the line and the cause, and it writes nothing. Simulation budget (The reduced view) describes the reduction, its comparison with the full extraction and its cost.

The committed netlists and LEF views must equal the built ones, and signoff checks that they do. After a change to a generator or to the design file, run `make update-views` and commit the result.

## Layout

| path | holds |
|---|---|
| `src/` | the crate: the kit module, cells, layout and SPICE writers, hand equations |
| `designs/` | targets and sizes |
| `cells/` | schematic netlists |
| `views/` | LEF views |
| `rules/` | our own layout checks |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `benches/` | ngspice decks and their scripts |
| `docs/` | design notes and the budget |
| `doc/` | the design review table |
| `tests/` | tests of our own checks, with their cases, fixtures and fault patches |
