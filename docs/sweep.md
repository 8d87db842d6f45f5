# Sweep and range benches

The sweep bench finds every mode of rect4 on the 1 dB grid from 0.5 to 2 mW and prints the best-mode rows of the specification. The range bench follows the best mode in 2 dB steps from 0.05 mW upward and prints the dynamic range. Both are ngspice decks run by signoff at every corner, each followed by a Python script that checks the log and makes the figures. Every point comes from the held steady-state routine `benches/lib/steady.ctl`, and this page says how that routine finds a point cheaply.

## The sweep

The deck runs ALL-S, NS-PD and ND-PS at the seven grid points and ALL-D at 2 mW. Each of the three modes starts at 1 mW from its hand guess and works outward, up to 2 mW and then down to 0.5 mW, each point starting from the point before it. ALL-D starts from its own hand guess. The hand guesses are in `benches/lib/modes.ctl`, as the amplitude and VOUT of each mode at 2 mW and the powers of the input power that they follow, from the tt_27 steady states.

A point that does not settle from its neighbour is tried again from the hand guess. A grid point that misses both is tried once more from a settled neighbour on either side, in the same outward order and from that neighbour only, so that a miss at 1 mW does not leave the rest of its mode to hand guesses. A point that misses all of these counts as unsettled.

Then the deck starts ALL-S from 0 V at the amplitude that it found for 0.5 mW, with the fixture free and VOUT from 0 (`benches/lib/start.ctl`), and stops at the 90 % crossing of the held VOUT of that point or at 150 us. When VOUT does not cross, the deck prints no 0.5 mW figure in any mode, because a block that stalls in ALL-S never has the supply to change its mode. It does the same when ALL-S has no steady state at 0.5 mW to start from.

Last, the deck places the crossings. In each interval of the grid, two modes whose PCE, taken as straight lines in log power between the two grid points, changes order there cross where the two lines meet, unless the third mode lies above both at that power. Each crossing runs both of its modes, starting from the end of the interval whose own neighbour is the other end. The interval from 0.5 to 0.63 mW is left out when the start from 0 V failed.

`benches/post/sweep.py` reads the log and prints the figures.

| figure | what it is |
|---|---|
| pce_best_0p5mw, pce_best_1mw, pce_best_2mw | best PCE of the modes that settled at that point |
| pce_best_min | least best-mode PCE over the grid points and the crossings |
| gain_hybrid_pts | best-mode PCE minus the better of NS-PD and ND-PS, at 1 mW, in points |
| vpeak_2mw | largest \|Vgs\|, \|Vgd\| or \|Vds\| of any transistor of `benches/rect4_probes.ctl` in any of the four modes at 2 mW |
| unsettled_points | points, grid and crossings, that found no steady state |

The best-mode figures are the best of the modes that settled, so a missing mode can only make them read low. pce_best_min needs a value at every grid point and at every crossing, and it is left out when the best mode changes across an interval where no crossing could be placed, because one of the two modes is missing at an end. gain_hybrid_pts needs both hybrids at 1 mW, and vpeak_2mw needs all four modes at 2 mW. A figure that cannot be given is named on stderr and the script still exits 0, so that signoff judges the others and fails that row as not measured.

The script recomputes the crossings from the grid values and fails when they are not the ones the deck ran. It also fails, with no figure at all, on a log that has a line of ours it cannot read, misses a planned point, prints a figure for a point that gave none or has no totals at its end.

## The range

The deck runs ALL-S at every step from 0.05 mW and both hybrids from 0.5 mW, where VOUT in a hybrid mode first reaches the half volt that the mode network needs to hold its gates. ALL-D is left out, since it is the least efficient mode wherever the sweep finds it. The steps start at 0.5 mW from the hand guesses, go up to the cap and then down to 0.05 mW, and each mode starts from its own result at the step before. Near the threshold of ALL-S its input power rises so steeply with the amplitude that a start from below misses.

The steps up end at the first one where the best mode's own peak device voltage reaches 1.95 V, or after 16 steps from 0.05 mW. The peak is the best step. Going down from it and up from it, the first step under 80 % of the peak, or at the voltage cap on the way up, brackets an edge, and three halvings in log power narrow each bracket to a quarter of a step. A halving point runs the best modes of the two ends of its bracket.

`benches/post/range.py` finds, on each side of the peak, the last point inside the range and the first outside it, and interpolates the edge between them in log power, on PCE or on the peak voltage, whichever crosses first. It prints dr_db, range_peak_pce, range_peak_mw, range_low_mw and range_high_mw only when the peak lies at neither end of the steps and both edges are bracketed within a quarter of a step. It always prints range_unsettled_points.

## The steady-state search

A held run holds VOUT with a DC source for four periods and gives, over its last two periods, the mean current of that source and the input power. The block's own current into VOUT falls about exponentially with VOUT in a diode mode and nearly in a straight line in ALL-S, so the routine takes the log of that current as straight in VOUT and solves for the VOUT at which it meets the load current. The slopes of that log, of the held current and of log input power over VOUT come from two runs at one amplitude, or from the neighbouring point until then.

In a diode mode at a cold corner the held power falls by up to 60 % for 1 % more VOUT, so the power at the estimated steady state is only as good as the correction that led to it. The routine counts a quarter of the power change of its last VOUT correction as uncertain once the slopes are measured at the point, and all of it while they come from the neighbour. It moves the amplitude only from a held state whose power is that certain within 0.25 %, and moves VOUT along with it. The slopes of the steady curve come from the chord of the two nearest settled neighbours, with VOUT taken as straight in the amplitude rather than in the log of the power, which is much closer to the truth.

The free fixture starts from the estimated steady state once its power is within 0.5 % of the target after that uncertainty. The free run pauses after two windows of 20 periods and is accepted when their mean VOUT agrees within 0.1 % and its input power is within 0.5 % of the target. A run that has not settled goes on by a window at a time, up to three more, without starting again.

| limit | count |
|---|---|
| tries of a point | 2, from the neighbour and from the hand guess |
| held runs a try | 20 |
| amplitudes a try | 8 |
| amplitude step | 10 %, 2 % for the first from a hand guess, 25 % where the block gives no current |
| periods of a held run | 4, going on to 8 and 16 while its last two periods disagree |
| windows of a free run | 2, going on to 5 |
| range steps | 16 |
| halvings of each range edge | 3 |

## Cost

The runs of this section were made with the previous mode network, of 24 devices, before the selector network landed. Results with the selector network gives the cost with it.

Most of the cost of a point is its free run. A free run of 40 periods is 2.95 us, and with the mode network a simulated microsecond of the schematic costs 0.9 CPU s on an idle core of this machine and 1.2 to 1.4 while the machine is shared, so the free run alone costs 2.7 to 4.1 CPU s. A point therefore cannot cost less than the free run, and the held search is what we could cut.

The sweep as it stood before these changes made 493 transients in 267 simulated us at tt_27 (28 points, of which 25 settled), and took 328 CPU s, in a run of 2026-12-24 at 04:29 UTC with `signoff sim signoff/rect4.toml sweep --corner tt_27 --schematic`, 9.5 us and 11.8 CPU s a point. Of that, 467 transients and 190 us were held runs, and 140 of the held runs were reruns at twice or four times the length. Each amplitude step needed a held search of its own, in three to six runs, and the held runs of the diode modes mostly needed the longer lengths. ALL-D at 1.26, 1.58 and 2 mW, which that search did not find, took 56 held runs at 1.26 mW alone.

After these changes the same corner made 135 transients in 114 simulated us and took 144 CPU s. The table gives each corner of the final runs, each made on its own with `signoff sim signoff/rect4.toml sweep --corner CORNER --schematic --out build/signoff/isw-CORNER`, at most three at a time on a machine that other work shared, before the last change to the routine, which touches none of these points. A settled point cost 4.2 to 6.8 simulated us, a free run and 4 to 7 held runs, or 5.7 to 9.0 CPU s at the rate of its run. The start from 0 V and the points that did not settle are counted apart.

| started (UTC) | corner | transients | simulated us | CPU s | CPU s per us | points settled | us a settled point | start from 0 V, us | unsettled points, us |
|---|---|---|---|---|---|---|---|---|---|
| 06:40 | tt_27 | 135 | 114.0 | 144 | 1.26 | 24 of 24 | 4.50 | 6.0 | none |
| 06:40 | ss_m40 | 165 | 274.8 | 333 | 1.21 | 23 of 24 | 5.17 | 150.0 | 5.9 |
| 06:43 | ff_85 | 125 | 105.3 | 142 | 1.35 | 24 of 24 | 4.18 | 5.0 | none |
| 06:44 | sf_27 | 158 | 126.5 | 161 | 1.27 | 23 of 24 | 4.94 | 7.0 | 5.9 |
| 06:40 | sf_m40 | 202 | 172.9 | 228 | 1.32 | 23 of 24 | 6.84 | 9.5 | 6.2 |

A point costs under half of what it did, but still more than the 3 CPU s that the plan allows, because the free run alone costs more than that at these rates. The held part of a settled point is now 1.2 to 3.9 us on average, the most at sf_m40, where ALL-S at 0.5 mW needs its second try. The rest of a corner's cost is the start from 0 V, which runs the full 150 us wherever ALL-S stalls, and ALL-D where it finds no steady state, at 20 held runs. At these five corners a sweep corner costs 2.4 to 5.6 CPU-minutes, so 15 corners would take about 50 CPU-minutes against the 20 of the budget.

A range corner costs much the same. It ran with `signoff sim signoff/rect4.toml range --corner CORNER --schematic --out build/signoff/TAG-CORNER` in the same way, with the last change to the routine made before the runs at ss_m40 and sf_m40 and touching no point of the other three.

| started (UTC) | corner | transients | simulated us | CPU s | CPU s per us | points settled | us a settled point | unsettled points, us |
|---|---|---|---|---|---|---|---|---|
| 06:50 | tt_27 | 152 | 116.8 | 132 | 1.13 | 26 of 26 | 4.49 | none |
| 07:01 | ss_m40 | 391 | 242.8 | 284 | 1.17 | 22 of 26 | 7.13 | 85.8 |
| 06:52 | ff_85 | 125 | 90.0 | 95 | 1.06 | 20 of 20 | 4.50 | none |
| 06:47 | sf_27 | 219 | 155.2 | 175 | 1.13 | 25 of 26 | 5.19 | 25.4 |
| 07:02 | sf_m40 | 329 | 282.0 | 341 | 1.21 | 23 of 26 | 8.67 | 82.6 |

A range corner costs 1.6 to 5.7 CPU-minutes, about 50 CPU-minutes for 15 corners against the 10 of the budget. The ALL-S steps under 0.2 mW at the cold corners are most of the difference, since each that finds no steady state spends its 20 held runs twice.

## Results with the selector network

The sweep ran at all 15 corners on the schematic with the mode network of local selectors (Mode network, Circuit), in a run of 2026-12-24 at 07:51 UTC with `signoff sim signoff/rect4.toml sweep --schematic -j 3` on three cores of a shared machine. Every binding row of the sweep is met at every corner.

| corner | pce_best_0p5mw (%) | pce_best_1mw (%) | pce_best_2mw (%) | pce_best_min (%) | gain_hybrid_pts | vpeak_2mw (V) | unsettled_points |
|---|---|---|---|---|---|---|---|
| tt_m40 | 70.09 | 64.69 | 61.07 | 57.69 | 10.95 | 1.878 | 0 |
| tt_27 | 69.22 | 63.11 | 63.52 | 59.26 | 6.035 | 1.885 | 0 |
| tt_85 | 67.24 | 59.99 | 65.28 | 59.78 | 0.3166 | 1.87 | 0 |
| ss_m40 | 67.16 | 66.82 | 58.73 | 56.43 | 16.43 | 1.909 | 2 |
| ss_27 | 67.72 | 64.68 | 60.5 | 57.83 | 11.28 | 1.902 | 0 |
| ss_85 | 67.15 | 63.05 | 62.55 | 58.87 | 6.879 | 1.883 | 0 |
| ff_m40 | 71.82 | 63.32 | 64.08 | 59.47 | 5.889 | 1.861 | 0 |
| ff_27 | 69.17 | 60.75 | 66.37 | 60.49 | 0 | 1.868 | 0 |
| ff_85 | 65.04 | 60.95 | 65.67 | 59.3 | 0 | 1.84 | 0 |
| sf_m40 | 61.03 | 67.28 | 60.74 | 57.81 | 15 | 1.909 | 1 |
| sf_27 | 67.98 | 63.38 | 60.69 | 56.84 | 10.76 | 1.894 | 0 |
| sf_85 | 66.6 | 60.93 | 61.39 | 57.18 | 6.246 | 1.868 | 0 |
| fs_m40 | 71.63 | 66.1 | 65.32 | 61.27 | 7.13 | 1.892 | 1 |
| fs_27 | 69.84 | 62.13 | 66.91 | 61.83 | 0.4398 | 1.893 | 0 |
| fs_85 | 65.36 | 58.85 | 63.25 | 58.5 | 0 | 1.835 | 0 |

The least figures are 61.03 % at 0.5 mW (sf_m40), 58.85 % at 1 mW (fs_85), 58.73 % at 2 mW and 56.43 % over the range (both ss_m40), all against at least 50 %, and 1.909 V of peak device voltage at ss_m40 and sf_m40 against at most 1.95 V. ALL-D settled at 2 mW at every corner. The unsettled points are NS-PD or ND-PS at 0.5 mW at ss_m40, sf_m40 and fs_m40, where ALL-S is the best mode by far. The start from 0 V at 0.5 mW crossed 90 % at every corner, in 5.0 to 11.7 us. gain_hybrid_pts, a stretch row, is 0 to 16.4 points against the reference paper's 30, and 0 where a hybrid is already the best mode at 1 mW (ff_27, ff_85 and fs_85).

The sweep took 194 to 410 s of CPU a corner, 3,619 s for the 15, and 98 to 193 simulated us in 100 to 161 transients a corner. That is about 8 CPU s a point at about 2 CPU s a simulated microsecond on the shared machine, with the network now 70 devices against 24. The cold corners cost most, since the hybrids at 0.5 mW that do not settle spend their held runs twice.

The range bench ran at the 15 corners in a run of 2026-12-24 at 08:58 UTC (`make study-range`, five at a time), which took 5,434 CPU s. It printed dr_db at seven corners, and at an eighth, ff_m40, once a fault of the routine was mended.

| corner | dr_db (dB) | peak PCE (%) | at (mW) | lower edge (mW) | upper edge (mW) | range_unsettled_points | CPU s |
|---|---|---|---|---|---|---|---|
| tt_m40 | none | none | none | none | none | 4 | 442 |
| tt_27 | 9.43 | 69.22 | 0.50 | 0.261 | 2.285 | 2 | 300 |
| tt_85 | none | none | none | none | none | 1 | 250 |
| ss_m40 | none | none | none | none | none | 7 | 552 |
| ss_27 | 8.83 | 67.68 | 0.50 | 0.285 | 2.177 | 3 | 482 |
| ss_85 | 9.34 | 67.15 | 0.50 | 0.260 | 2.236 | 1 | 270 |
| ff_m40 | 9.38 | 71.82 | 0.50 | 0.269 | 2.326 | 2 | 321 |
| ff_27 | none | none | none | none | none | 1 | 243 |
| ff_85 | none | none | none | none | none | 0 | 174 |
| sf_m40 | 7.41 | 68.65 | 0.79 | 0.406 | 2.233 | 5 | 683 |
| sf_27 | 8.74 | 68.01 | 0.50 | 0.295 | 2.210 | 2 | 569 |
| sf_85 | 10.00 | 66.61 | 0.50 | 0.221 | 2.208 | 0 | 345 |
| fs_m40 | 8.59 | 71.58 | 0.50 | 0.327 | 2.361 | 2 | 387 |
| fs_27 | none | none | none | none | none | 0 | 212 |
| fs_85 | none | none | none | none | none | 0 | 223 |

At tt_85, ff_27, ff_85, fs_27 and fs_85 NS-PD is still rising at the last step (3.16 mW), so the peak lies at the end and no dr_db is printed. At tt_m40 and ss_m40 ALL-S finds no steady state low enough to bracket the lower edge. At ff_m40 a free run lost its last step, a few ps before its check, when ngspice reported too many iterations without convergence. Its first window then began before time 0, the measure failed and the run gave no figure at all. The routine now starts such a window at 0, and fails a try whose transient stops short by more than a step. Run again alone on 2026-12-24 at about 10:40 UTC, ff_m40 gave 9.38 dB. The other 14 corners were not run again after that change.

## What is missing

A sweep or range point costs more than 3 CPU s, because its free run alone costs more than that. The sweep at 15 corners is in the sign-off and costs about 60 CPU-minutes against the 20 of the budget, which fits the hour of CI only because the other lines are cheaper than planned (Simulation budget, CI wall time). The range at 15 corners costs about 90 CPU-minutes against 10, so it runs outside CI through `signoff/rect4_studies.toml`, and dynamic_range, a stretch row, is not measured in the sign-off. swap_gate_sense reruns the sweep, so it runs only at a release.

The peak of the range is the best of the 2 dB steps, so it can read low by a fraction of a point, which widens dr_db a little. Where ALL-S has more than one steady state at an amplitude, which one a point reports depends on where its search starts, and only the start from 0 V at 0.5 mW checks that the block gets there. The range bench has no start of its own. No run of these benches has been made on an extracted netlist.

## Results before the selector network

The runs of the cost tables above, at five corners with the previous mode network, gave the figures below. They are kept because they show the search on a network whose ALL-D had no steady state at three of the five corners.

| corner | pce_best_0p5mw (%) | pce_best_1mw (%) | pce_best_2mw (%) | pce_best_min (%) | gain_hybrid_pts | vpeak_2mw (V) | unsettled_points |
|---|---|---|---|---|---|---|---|
| tt_27 | 69.55 | 63.03 | 63.18 | 58.99 | 6.34 | 1.881 | 0 |
| ss_m40 | none | 66.68 | 60.23 | none | 10.32 | none | 1 |
| ff_85 | 65.04 | 61.32 | 65.93 | 59.56 | 0 | 1.839 | 0 |
| sf_27 | 68.41 | 62.95 | 61.02 | 56.88 | 10.02 | none | 1 |
| sf_m40 | 58.63 | 66.68 | 61.61 | 58.08 | 13.86 | none | 1 |

Each corner has one crossing. At tt_27 ALL-S and NS-PD cross at 1.255 mW, where both give 58.98 %, the least best-mode PCE of the range. At ff_85 they cross at 0.786 mW, and at ss_m40, sf_27 and sf_m40 ALL-S meets ND-PS between 1.38 and 1.57 mW. At ff_85 NS-PD is already the best mode at 1 mW, so gain_hybrid_pts is 0 there.

ALL-D at 2 mW settled at tt_27 (43.8 %, amplitude 1.91 V, VOUT 0.937 V, peak device voltage 1.69 V) and at ff_85 (40.8 %, 1.58 V), and found no steady state at ss_m40, sf_27 and sf_m40, so vpeak_2mw has no value there. Where it settled it was the least efficient mode. The largest peak voltage at 2 mW was in ND-PS at both corners.

At ss_m40 ALL-S stalls from 0 V at the 0.5 mW amplitude (0.867 V), with VOUT under 90 % of 0.583 V after 150 us, so no mode gives a 0.5 mW figure there.

ALL-S at 0.5 mW at sf_m40 lies on a second branch. Its neighbours extrapolate the upper branch down to 0.868 V of amplitude, where the block cannot carry the load: held runs there with VOUT anywhere from 0.50 to 0.70 V, 16 periods each, all needed the source to give 0.25 to 0.46 mA into VOUT, and the only steady state is near 0.25 V. From the hand guess the search finds a state at 0.923 V of amplitude and 0.542 V of VOUT, with 58.6 %, close to the amplitude at which the 0.63 mW point gives 67.3 % at 0.651 V. The block reaches it from 0 V in 9.5 us. That point took 37 held runs. Where the block has more than one steady state at an amplitude, which one the sweep reports depends on where its search starts, and only the start from 0 V at 0.5 mW checks that the block gets there.

The range bench gave dr_db at four of the five corners.

| corner | dr_db (dB) | peak | lower edge (mW) | upper edge (mW) | range_unsettled_points |
|---|---|---|---|---|---|
| tt_27 | 9.50 | 69.56 % at 0.50 mW | 0.260 | 2.316 | 0 |
| ss_m40 | 8.13 | 70.21 % at 0.79 mW | 0.346 | 2.249 | 4 |
| ff_85 | none | at the last step | none | none | 0 |
| sf_27 | 9.11 | 68.43 % at 0.50 mW | 0.274 | 2.228 | 1 |
| sf_m40 | 7.19 | 69.16 % at 0.79 mW | 0.438 | 2.290 | 3 |

The upper edge is the voltage cap wherever it is given: NS-PD at tt_27 and ND-PS at the other three reach 1.95 V while still above 80 % of the peak. At ff_85 NS-PD is still rising where it reaches the cap (68.6 % at 3.16 mW), so the peak lies at the end of the steps, the deck halves no bracket and no dr_db is printed. The unsettled points are ALL-S steps under 0.2 mW, below the lower edges. At sf_m40 the steps under 0.63 mW lie on the second branch of ALL-S that the sweep found at 0.5 mW, whose PCE falls under 80 % of the peak between 0.42 and 0.45 mW.

The lower edge at ss_m40 lies on held states of ALL-S under 0.5 mW, where the sweep shows that the block stalls when it starts from 0 V. The range bench has no start of its own, so its dr_db at ss_m40 describes states that the block does not reach and reads high.
