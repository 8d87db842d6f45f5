# Sizing

`grosize size designs/rect4.toml` sizes rect4 for the target of its design file and writes the winner as `designs/rect4.sized.toml`, a full design file that `make` builds in place of the target. This page describes the search, the hand equations it starts from, the runs that made the committed sizes, and how the sized design fares.

## The search

The search has eight variables. They are the total width and the length of one NMOS and one PMOS power device, the finger width that both take, and three scales of the mode network's pass devices. The switch scale multiplies the widths of both switch transmission gates, the diode scale those of the two diode paths, and the selector scale those of the four selector devices. The `[size]` table of the design file gives the bounds, the corners, the count of evaluations, the swarm size and the seed.

| variable | bounds in `designs/rect4.toml` |
|---|---|
| nmos_width_um | 20 to 200 um, narrowed by the hand equations |
| pmos_width_um | 80 to 600 um, narrowed by the hand equations |
| nmos_length_um, pmos_length_um | 0.35 to 0.6 um |
| finger_width_um | 14 to 40 um |
| switch_scale, diode_scale | 0.5 to 2 |
| selector_scale | 0.75 to 2 |

Fingers narrower than 14 um leave the metal 2 strap of a power cell too narrow for the peak current at 2 mW, so the generator would refuse them. A candidate takes the nearest whole number of fingers for each width, and where the four devices would pass the cap of 64 fingers the PMOS gives up fingers. Lengths and finger widths go on a 10 nm grid. A candidate that the generator rejects scores -2 and costs no simulation.

The optimiser is the particle swarm of the argmin crate, on the unit cube of the variables. The first generation holds the hand start, the design's own sizes and random positions from the seed. Each generation is one pool of ngspice jobs, one candidate at one corner a job, one thread a job. The search stops after its count of evaluations.

### One evaluation

At each sizing corner (tt_27, ss_m40, sf_m40, fs_m40, ff_85 and fs_85) one ngspice process runs `benches/size.sp` and then the draw bench.

- `benches/size.sp` finds held steady states for ALL-S at 1 mW and at 0.5 mW and for NS-PD and ND-PS at 2 mW, with the peak device voltage of the hybrids. It uses the held-only mode of the steady-state routine. A task is accepted when the held VOUT has converged and the held input power lies within 2 % of the target, with no free run.
- At ss_m40 the same process then starts ALL-S from 0 V at the 0.5 mW amplitude and stops at 90 % of the held VOUT or at 150 us. A candidate that does not reach it fails the start.
- The draw bench (`benches/draw.sp`) gives the decode errors and the mode network's draw.

Each search starts from the amplitude and held VOUT that the nearest earlier candidate found at the same corner, and a task that found none starts from the hand guess of `benches/lib/modes.ctl`.

The score is the worst normalised margin over these figures and corners. The bounds come from the specification table, read from the limits file at run time.

| row | figure of the evaluation | margin |
|---|---|---|
| pce_best_0p5mw | PCE of ALL-S at 0.5 mW | (PCE - min) / min |
| pce_alls_1mw | PCE of ALL-S at 1 mW | (PCE - min) / min |
| pce_best_2mw | the better PCE of NS-PD and ND-PS at 2 mW | (PCE - min) / min |
| vpeak_2mw | the higher peak of the two hybrids at 2 mW | (max - vpeak) / max |
| mode_decode | decode errors | minus the count, or 1 with none |
| mode_draw, at ff_85 only | draw of the mode network | (max - draw) / max |
| start at ss_m40 | crossing of 90 % within 150 us | -1 when it stalls |

A task that finds no steady state scores -1 for the rows it feeds. ALL-S and ALL-D at 2 mW, the rest of the 1 dB grid and the other nine corners are left to the confirmation with the full benches.

### The held-only figures against the free runs

The held-only figures of `benches/size.sp` are not re-simulated by signoff, so we compared them with the pce bench, whose free runs signoff judges. On the landed design, 2026-12-24 at 20:03 UTC (`signoff sim signoff/rect4.toml pce --corner tt_27 --schematic --samples 0`, and the same at ss_m40), ALL-S at 1 mW gave 63.04 % at tt_27 and 66.82 % at ss_m40. The size bench gave 63.10 % and 66.51 % (runs of 20:24 and 20:25 UTC). The ss_m40 gap of 0.32 points comes from the 2 % power tolerance on a steep stretch of the curve. With a tolerance of 0.5 % the same deck gave 66.81 %.

## Hand equations

`src/hand/` holds the hand equations. One DC sweep of each power device's model at a corner gives its threshold, gain factor and subthreshold slope (`src/hand/kit.rs`). From these the bridge equations give the on-resistance against overdrive, the reverse current of a switch whose gate has not turned off, the dropout of a diode at its peak current, the steady state of each mode at an amplitude, the amplitude at a power, each mode's peak device voltage at 2 mW and a predicted PCE (`src/hand/bridge.rs`). The sizer takes its start and its width bounds from them at tt_27. The start is the size of best ALL-S PCE at the middle of the power range, and each width bound is where ALL-S gives up 3 points against the start, through on-resistance below and reverse current above.

Each equation has a unit test against one ngspice point at tt_27 and L 0.35 um.

| test | point | hand | ngspice |
|---|---|---|---|
| on-resistance | NMOS 20 um, Vgs 1.0 V | 149 Ohm | 145 Ohm |
| on-resistance | PMOS 20 um, Vsg 1.0 V | 432 Ohm | 468 Ohm |
| diode dropout | NMOS 60 um, 1 mA | 0.601 V | 0.601 V |
| diode dropout | PMOS 60 um, 1 mA | 0.698 V | 0.683 V |
| reverse current | M2 20 um and M3 60 um, 0.6 V in, VOUT 0.8 V | 0.202 mA | 0.206 mA |
| forward current | the same pair, 1.0 V in | 0.699 mA | 0.616 mA |
| peak device voltage | ALL-D at 2 mW, landed sizes | 1.619 V | 1.624 V |
| ALL-S PCE at 1 mW | landed sizes, against the pce bench of 20:17 UTC | 67.87 % | 63.04 % |

The hand ALL-S figure is optimistic. It is 4.8 points high at tt_27 and about 10 points high at ss_m40 and sf_m40, because the equations under-estimate the cross-conduction near the zero crossings by a quarter to two fifths. The start and the bounds are therefore taken at tt_27 only, and the sizer treats the hand figures as a start, never as a score.

## The committed sizes

`designs/rect4.sized.toml` comes from a swarm of 128 evaluations, the command in its `[sized]` table, run on 2026-12-24 from 22:42 to 23:49 UTC on five cores beside the grid run below. It took 19,505 CPU s of ngspice and 8,321 simulated microseconds. The winner is evaluation 111 with a worst margin of +0.0226, bound by pce_alls_1mw at ff_85 (56.24 % against 55 %).

| device | target's start | sized |
|---|---|---|
| NMOS M1, M2 | 5 x 20 um, L 0.35 um | 5 x 19.56 um (97.8 um), L 0.35 um |
| PMOS M3, M4 | 15 x 20 um, L 0.35 um | 15 x 19.56 um (293.4 um), L 0.35 um |
| switch transmission gates | as in `designs/rect4.toml` | x 0.925 |
| diode paths | as in `designs/rect4.toml` | x 1.194 |
| selectors | as in `designs/rect4.toml` | x 0.978 |

The swarm's position asked for 107 um of NMOS, and the nearest whole number of 19.56 um fingers gives 97.8 um. The sized design is close to the target's own sizes, which scored +0.0091 as evaluation 1 of the same run. The search moved the mode network more than the bridge, and gained 0.74 points on the binding row.

The sized design is not the 3 points of margin on pce_alls_1mw at ff_85 that we aimed at. A narrower NMOS gains that row but loses others. With the sized design's NMOS cut to two fingers (39.1 um) and all else kept, one evaluation (`grosize size --check` of that copy, 23:55 UTC) gave 58.78 % on pce_alls_1mw at ff_85, but vpeak_2mw failed at tt_27 and at the three corners at -40 C, worst by 1.98 % at ss_m40, and ALL-S did not start from 0 V at 0.5 mW at ss_m40 within 150 us. So the NMOS width trades the ALL-S row at the hot corners against vpeak_2mw and the start at the cold ones.

## The sizer against a plain grid

We ran `grosize size designs/rect4.toml --grid --evaluations 64 --jobs 3 --out /tmp/grid.sized.toml --work build/grid` beside the swarm run above, on the other three cores. The grid takes a quarter and three quarters of the range of the first six variables, all 64 combinations, with the diode and selector scales at the middle of their ranges. It scores each point with the same evaluation.

| search | evaluations | best worst margin | binding row | CPU s | simulated us |
|---|---|---|---|---|---|
| grid | 64 | -0.0104 | vpeak_2mw at sf_m40 | 6,980 | 2,291 |
| swarm, first 64 evaluations | 64 | +0.0135 | vpeak_2mw at sf_m40 | not logged | not logged |
| swarm, whole run | 128 | +0.0226 | pce_alls_1mw at ff_85 | 19,505 | 8,321 |

The grid's best point has no candidate that passes every row. The swarm passed the grid's best with its second evaluation, which is the target's own sizes, so the comparison mostly says that a search that starts from a good design keeps it. The best point that the swarm found by its own moves within 64 evaluations is evaluation 48 (+0.0135). The run did not log each evaluation's score, so we cannot say which of the swarm's own earlier points first passed -0.0104. `grosize size` now writes `score.txt` beside each evaluation's runs, for the next comparison.
