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

We ran `grosize size designs/rect4.toml --grid --evaluations 64 --jobs 3` beside the swarm run above, on the other three cores, with `--out` and `--work` pointing at a scratch folder so that it left the swarm's sized design and runs alone. The grid takes a quarter and three quarters of the range of the first six variables, all 64 combinations, with the diode and selector scales at the middle of their ranges. It scores each point with the same evaluation.

| search | evaluations | best worst margin | binding row | CPU s | simulated us |
|---|---|---|---|---|---|
| grid | 64 | -0.0104 | vpeak_2mw at sf_m40 | 6,980 | 2,291 |
| swarm, first 64 evaluations | 64 | +0.0135 | vpeak_2mw at sf_m40 | not logged | not logged |
| swarm, whole run | 128 | +0.0226 | pce_alls_1mw at ff_85 | 19,505 | 8,321 |

The grid has no point that passes every row. The swarm passed the grid's best with its second evaluation, which is the target's own sizes, so this comparison mostly says that a search that starts from a good design keeps it. That run did not log each evaluation's score.

So we ran the swarm again without that help, from 00:40 to 01:01 UTC on six cores. The design was a copy of `designs/rect4.toml` whose own sizes are the hand start (3 NMOS and 7 PMOS fingers of 20 um), and the command was `grosize size` on that copy with `--evaluations 64 --jobs 6`, with the same seed and bounds. Each evaluation's score is in its `score.txt`.

| search | evaluations | best worst margin | binding row | first evaluation above the grid's best | CPU s | simulated us |
|---|---|---|---|---|---|---|
| grid | 64 | -0.0104 | vpeak_2mw at sf_m40 | | 6,980 | 2,291 |
| swarm from the hand start | 64 | +0.0029 | vpeak_2mw at sf_m40 | 49 | 6,493 | 2,926 |

From the hand start alone the swarm took 50 evaluations to pass the grid's best, and its best after 64 passed every row of an evaluation with 0.29 % to spare. The grid did not find such a point. Both searches fall short of the target's own sizes (+0.0091), which came from the feasibility runs. The CPU figures are not comparable, because the grid ran with the older way of reading the model library (Cost of a run).

## Confirmation at 15 corners

The whole sign-off (`signoff run signoff/rect4.toml -j 6 -v`, 2026-12-24 from 23:56 to 00:09 UTC) ran every bench on the sized schematic at all 15 corners. Every binding /schematic item passed, and so did the 30 mismatch samples of pce_alls_1mw_mc, least 62.89 % at tt_27. The start of ALL-S from 0 V at 0.5 mW that the sweep runs first reached 90 % at every corner, so pce_best_0p5mw has a figure at ss_m40, where the target's first sizes stalled.

The table gives each figure's distance from its limit, in the figure's unit. PCE is in points.

| corner | pce_alls_1mw | pce_best_0p5mw | pce_best_1mw | pce_best_2mw | pce_best_min | startup_t90 | vpeak_2mw | mode_decode |
|---|---|---|---|---|---|---|---|---|
| tt_m40 | 9.64 | 19.88 | 14.64 | 10.93 | 7.60 | 96.8 us | 70 mV | 0 |
| tt_27 | 8.03 | 19.00 | 13.03 | 13.35 | 9.17 | 96.9 us | 62 mV | 0 |
| tt_85 | 4.97 | 17.08 | 10.05 | 15.10 | 9.68 | 96.9 us | 77 mV | 0 |
| ss_m40 | 11.73 | 16.96 | 16.73 | 8.61 | 6.36 | 96.1 us | 38 mV | 0 |
| ss_27 | 9.58 | 17.48 | 14.58 | 10.35 | 7.73 | 96.4 us | 46 mV | 0 |
| ss_85 | 8.06 | 16.91 | 13.01 | 12.37 | 8.77 | 96.5 us | 64 mV | 0 |
| ff_m40 | 8.32 | 21.63 | 13.32 | 13.93 | 9.38 | 97.3 us | 86 mV | 0 |
| ff_27 | 4.99 | 19.05 | 10.53 | 16.20 | 10.40 | 97.2 us | 80 mV | 0 |
| ff_85 | 0.96 | 14.99 | 10.81 | 15.54 | 9.24 | 97.1 us | 107 mV | 0 |
| sf_m40 | 12.03 | 10.86 | 17.03 | 10.62 | 7.69 | 95.5 us | 38 mV | 0 |
| sf_27 | 8.32 | 17.75 | 13.26 | 10.55 | 6.74 | 96.4 us | 53 mV | 0 |
| sf_85 | 5.85 | 16.37 | 10.85 | 11.22 | 7.07 | 96.7 us | 79 mV | 0 |
| fs_m40 | 11.14 | 21.42 | 16.14 | 15.17 | 11.24 | 97.0 us | 55 mV | 0 |
| fs_27 | 7.12 | 19.68 | 12.12 | 16.75 | 11.72 | 96.9 us | 55 mV | 0 |
| fs_85 | 2.71 | 15.28 | 8.75 | 13.18 | 8.47 | 96.7 us | 111 mV | 0 |

The rows that the specification takes at fewer points passed as well. mode_draw was 0.70 uA at ff_85 against 2 uA, and the energy balance was at most 0.029 % at 0.5 mW and 0.0015 % at 2 mW against 5 %. The least margin is pce_alls_1mw at ff_85, 55.96 % against 55 %, which is 0.96 points against 0.75 with the target's first sizes. The next are pce_alls_1mw at fs_85 (2.71 points) and vpeak_2mw at ss_m40 and sf_m40 (38 mV).

## After extraction

The power cells are laid out, so we ran one evaluation with Magic's RC netlists of the sized power cells in place of their schematics. `signoff extract signoff/rect4.toml rect4_mn rect4_mp` wrote the netlists (82 and 959 resistors), and `grosize size designs/rect4.sized.toml --check --netlist rect4_mn=build/extracted/rect4_mn.spice --netlist rect4_mp=build/extracted/rect4_mp.spice --jobs 2` ran from 00:03 UTC. The same command without the two netlists ran at 00:08 UTC on the schematic. The mode network is a schematic in both.

| row, corner | schematic | extracted power cells |
|---|---|---|
| pce_alls_1mw, ff_85 | 55.80 % | 56.05 % |
| pce_alls_1mw, fs_85 | 57.41 % | 57.71 % |
| vpeak_2mw, ss_m40 | 1.901 V | 1.927 V |
| vpeak_2mw, sf_m40 | 1.901 V | 1.925 V |
| worst margin | +0.0146, pce_alls_1mw at ff_85 | +0.0120, vpeak_2mw at ss_m40 |

Each figure of one evaluation comes from a held steady state whose input power is accepted within 2 %. That is worth about 0.3 points of ALL-S PCE and 20 mV of vpeak, which is as large as the differences in the table, so one evaluation cannot resolve what the wiring of the power cells costs. The free runs of the pce bench on both netlists, as in Feasibility runs before the plan (What the power cells' extraction costs), are the way to settle it. The last rounds of the search on the extracted netlists were not run. Its ngspice jobs took 495 s against 98 s on the schematic, and the reduced view that would bring that down is not built. About 40 s of the 495 went on reading the model library in the older way, which the extracted run still used (Cost of a run).

## The quartered-NMOS fault

`tests/faults/quarter_alls_nmos.patch` cuts the NMOS of the sized design from five fingers of 19.56 um to one of 24.44 um, a quarter of the width. It builds, and it is entered as a fault that must fail pce_alls_1mw/schematic. It does not fail it, so the entry stands open in the pending list. The sized NMOS is more than twice as wide as the ALL-S optimum of about 40 um, so the quarter gains on the row at 14 corners. It loses 0.35 points at ss_85, and the least figure rises from 55.96 % at ff_85 to 58.46 % at fs_85. We ran the pce bench on a patched copy (`signoff sim signoff/rect4.toml pce --schematic --samples 0 -j 2`, 23:56 UTC) beside the sign-off run above.

| corner | sized, sign-off run of 23:56 UTC (%) | NMOS quartered (%) |
|---|---|---|
| tt_m40 | 64.64 | 67.24 |
| tt_27 | 63.03 | 64.50 |
| tt_85 | 59.97 | 61.26 |
| ss_m40 | 66.73 | 67.51 |
| ss_27 | 64.58 | 65.14 |
| ss_85 | 63.06 | 62.71 |
| ff_m40 | 63.32 | 66.62 |
| ff_27 | 59.99 | 62.65 |
| ff_85 | 55.96 | 58.73 |
| sf_m40 | 67.03 | 69.07 |
| sf_27 | 63.32 | 64.91 |
| sf_85 | 60.85 | 62.64 |
| fs_m40 | 66.14 | 67.23 |
| fs_27 | 62.12 | 63.19 |
| fs_85 | 57.71 | 58.46 |

The fault can only be caught on a design whose NMOS is near the ALL-S optimum, where a quarter drops the row below 55 % at ff_85 and fs_85 (Feasibility runs before the plan, NMOS width and the quartered-NMOS fault). The sized design cannot move there, since a 39 um NMOS fails vpeak_2mw and the start (The committed sizes). We do not narrow the design to make the fault visible.

## Cost of a run

A run prints its evaluations, the CPU time of its ngspice jobs and the microseconds they simulated, and writes them into `[sized]`. The swarm of 22:42 UTC took 152 CPU s an evaluation, and the grid 109. At 152 CPU s the default of 400 evaluations is 17 CPU-hours, about 2.1 hours on 8 cores, and that is over the hour that the plan gives a sizing run. We have not run the default count to its end.

Two things make an evaluation dearer than the plan's estimate. Each held steady state takes about 1.5 us of simulation, so the four of a corner are cheap, but in runs of four periods they cost 1.4 to 1.9 CPU s a simulated microsecond, against 0.6 for a long transient. The start from 0 V at ss_m40 takes 12 us when it crosses and the whole 150 us when it stalls, and with its stalls the swarm of 22:42 UTC simulated 65 us an evaluation on average.

Each ngspice job used to spend about 3.6 CPU s reading the model library, because `.lib FILE SECTION` makes ngspice read the includes of every section of the kit's file. The decks now carry the corner's section inline. On the draw deck of one evaluation at tt_27, that took the job from 6.19 to 2.61 CPU s, with the same figures, and on a size deck at ss_m40 the figures were the same to every printed digit. That is about 43 CPU s an evaluation of twelve jobs. With it, one evaluation of the sized design on the schematic took 98 s of ngspice jobs (00:08 UTC), and the swarm from the hand start (00:40 UTC) took 101 CPU s an evaluation, stalls included. At that rate 400 evaluations take about 11 CPU-hours, about 1.4 hours on 8 cores, which is still over the hour. KLU did not help here: the size deck at ss_m40 took 28.3 CPU s with KLU and 29.8 with Sparse, with the same figures.
