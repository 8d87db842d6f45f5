# Simulation budget

This page measures what one simulated microsecond of ngspice costs on the rect4 bridge built from Magic's RC extraction of the power devices, against the same bridge built from their schematic netlists, and projects the CI budget from that cost.

## The bench

The bench is the fixture of grosize architecture (section Testbenches) in ALL-S. A floating sine source of 1.05 V amplitude at 13.56 MHz drives RFP against RFN, VSS is the only ground, and the load is 1 kOhm in parallel with 10 nF from VOUT to VSS. The bridge is two instances of rect4_mn and two of rect4_mp, each gate tied to the opposite input.

| instance | cell | D | G | VOUT | VSS |
|---|---|---|---|---|---|
| M1 | rect4_mn | RFP | RFN | | VSS |
| M2 | rect4_mn | RFN | RFP | | VSS |
| M3 | rect4_mp | RFP | RFN | VOUT | VSS |
| M4 | rect4_mp | RFN | RFP | VOUT | VSS |

Each run is a 10 us transient from 0 V with a maximum step of a two-hundredth of the period (0.369 ns), on one thread, saving only v(RFP), v(RFN), v(VOUT) and the source current. The deck is `benches/budget/alls.cir`. It reads the kit models and the two cells from a small include that the run script writes into the run folder, so the schematic and the extracted cases differ only in that include. We added no DC path for the floating RF nodes. The operating point at 0 V converges without one, because the drain junctions of the power devices tie RFP and RFN to VSS and VOUT.

`make budget` runs `benches/budget/run`. The runs A to C below were made when the script called `signoff extract signoff/rect4.toml rect4_mn rect4_mp` and then ran the deck four times, one after the other, each in its own folder under `build/budget/`. ngspice 45 uses the Sparse 1.3 solver unless told otherwise, so we ran each netlist once with Sparse and once with KLU (`option klu`). The script now measures the reduced views as well, and The reduced view gives its runs. The script prints every figure as a `name = number` line and exits non-zero when a run fails or a figure is missing.

We report two CPU times a run. The analysis time is ngspice's own `rusage` figure "Total analysis time", which covers the transient and its operating point. The process time is the user and system CPU time of the ngspice process, which the script takes from the operating system, and it also holds the loading of the kit. CPU seconds per simulated microsecond is the analysis time over 10 us.

## Runs

Both runs were made on 2026-12-23 on this machine (8 cores of AMD EPYC, 23 GB), ngspice 45 with the sky130A combined model library at tt and 27 C, one thread a run.

| run | started (UTC) |
|---|---|
| A | 22:01 |
| B | 22:03 |
| C | 22:13 |

Runs A and B used schematic netlists whose inner fingers had a drain and source perimeter of 0.5 um. The kit's models set permod = 1, so that perimeter must include the gate edge, and Magic gives 20.5 um. The generator now writes 20.5 um, and run C repeats the study with the corrected netlists. It gave 0.536 CPU s per simulated us on the schematic and 5.94 on the extracted netlist with Sparse (a ratio of 11.1), and 0.566 and 2.15 with KLU. Vout and P_IN of run C are the same as in runs A and B to the digits below, so the correction changes no figure of this page. The tables keep runs A and B.

## Results

| netlist | solver | devices | resistors | capacitors | simulated us | analysis CPU s (A, B) | CPU s per simulated us (A, B) |
|---|---|---|---|---|---|---|---|
| schematic | Sparse | 40 | 0 | 0 | 10 | 5.93, 6.23 | 0.59, 0.62 |
| extracted | Sparse | 40 | 2,316 | 72 | 10 | 61.1, 60.5 | 6.11, 6.05 |
| schematic | KLU | 40 | 0 | 0 | 10 | 5.26, 5.03 | 0.53, 0.50 |
| extracted | KLU | 40 | 2,316 | 72 | 10 | 27.7, 22.8 | 2.77, 2.28 |

The extracted bridge costs 10.3 times the schematic one with Sparse in run A and 9.7 times in run B. With KLU the ratio is 5.3 in run A and 4.5 in run B. Devices, resistors and capacitors count the elements of the four cell instances, not the bench's source and load.

| netlist | solver | equations | time points | process CPU s (A, B) | kit loading s (A, B) | peak memory MB |
|---|---|---|---|---|---|---|
| schematic | Sparse | 205 | 27,128 | 11.2, 12.6 | 5.24, 6.27 | 82 |
| extracted | Sparse | 455 | 27,128 | 65.8, 65.8 | 4.61, 5.28 | 83 |
| schematic | KLU | 205 | 27,128 | 9.97, 9.49 | 4.66, 4.41 | 83 |
| extracted | KLU | 455 | 27,128 | 32.2, 27.3 | 4.45, 4.50 | 84 |

Every run took the same 27,128 time points with none rejected, so the step stayed at its maximum and the ratio is also the ratio of the cost of one time point. Kit loading is ngspice's netlist loading time, most of which goes into reading the kit's models. With Sparse most of the extracted run goes into factoring the matrix (38.5 s of the 60.5 s transient in run B), and loading the matrix grows from 4.6 s to 15.8 s for the added resistors and capacitors. KLU brings the factor time of the extracted run down to 10.6 s (run B). On the schematic the solver makes little difference. The two runs agree within 1 % on the extracted netlist with Sparse and within 5 % on the schematic, but the extracted netlist with KLU took 22 % longer in run A than in run B.

### Sanity figures

Both netlists simulate the same circuit. The mean Vout over the last 1 us and P_IN over the last 13 whole periods are the same in runs A and B and with either solver.

| netlist | mean Vout, 9 to 10 us (V) | P_IN (mW) |
|---|---|---|
| schematic | 0.8025 | 0.968 |
| extracted | 0.7919 | 0.940 |

P_IN is the mean of v(RFP,RFN) times the current delivered by the source. The extracted bridge gives 1.3 % less Vout and draws 2.9 % less power at the same amplitude. VOUT is still rising slowly at 10 us, so these are not steady-state figures and are not PCE rows.

## The reduced view

The full extraction costs too much a simulated microsecond for the table after extraction to fit CI, so the rows are signed off on a reduced view of each laid-out cell. `make` has signoff extract Magic's RC netlist of each laid-out cell, the two power cells and the mode network, and writes the reduced view into `build/reduced/` with `grosize reduce --merge-fingers`. `signoff/rect4.toml` names that file as the cell's `extracted` netlist through its `reduced` variable, and `make` sets the variable empty for the extraction, so that signoff writes Magic's own netlist and not ours.

### How it is made

The reduction has three steps.

1. Each MOS bulk moves to its net's port, or on a net without a port to the first of the net's other device terminals. A bulk carries junction current only, so the wiring behind it is worth nothing, but its nodes would otherwise join every other terminal of the net in the second step.
2. The fingers of one device are merged. Fingers with the same model and sizes whose terminals lie on the same nets have their drains shorted together, and likewise their gates and sources. A finger drawn with drain and source the other way round is turned first, with its ad, as, pd and ps. The device is then written once, with m and mult set to its count of fingers and the mean ad, as, pd and ps of its fingers, so each finger keeps its own width for the kit's width terms and the device its whole area for mismatch.
3. Each net's resistor network is reduced. Every node that carries no device terminal and no port is eliminated by the star-mesh transform, which keeps the resistance between the remaining nodes exact, and its capacitance moves whole to its most conductive neighbour. A resistor in parallel with a path of at most a thousandth of its value is then dropped.

ngspice can drop m on a subcircuit without a word, so a test runs one kit transistor with m = 3 against three instances, and they agree to five digits. The kit's transistors read mult only in the spread of their mismatch, which then scales with the whole device's area as it should.

Without `--merge-fingers`, grosize keeps every finger's terminals and only the last step runs. We call that the exact view. It is not signed off, but `make compare-extraction` and `make budget` measure it beside the others.

| cell | netlist | instances | resistors | capacitors | nodes | wiring capacitance |
|---|---|---|---|---|---|---|
| rect4_mn | Magic | 5 | 82 | 12 | 32 | 30.96 fF |
| rect4_mn | exact | 5 | 85 | 10 | 23 | 30.96 fF |
| rect4_mn | reduced | 1 | 3 | 7 | 6 | 30.96 fF |
| rect4_mp | Magic | 15 | 959 | 24 | 103 | 131.88 fF |
| rect4_mp | exact | 15 | 367 | 20 | 64 | 131.88 fF |
| rect4_mp | reduced | 1 | 3 | 12 | 7 | 131.88 fF |
| modenet | Magic | 152 | 4,616 | 1,590 | 902 | 684.18 fF |
| modenet | exact | 152 | 16,089 | 927 | 612 | 684.18 fF |
| modenet | reduced | 70 | 1,089 | 831 | 220 | 684.18 fF |

Magic joins each finger's terminals to its net by a resistor mesh, so the exact view keeps a dense network among 60 terminal nodes of rect4_mp. The reduced view of a power cell leaves one resistor from each of its three signal ports to the shorted terminals of its net. No capacitance is lost, because Magic puts every capacitor between two nets.

signoff accepts the reduced view. The lvs check matches 5, 15 and 70 devices and all ports, and pex reports 30.96 fF and 131.9 fF of wiring on three resistors in each power cell and 684.2 fF on 1,089 resistors in the mode network (`signoff run signoff/rect4.toml --only drc,lvs,pex,lef,rebuilt`, 09:41 UTC). The mode network keeps far more of its resistors, because each of its nets reaches many devices and the reduction keeps the resistance between every pair of their terminals. Without merged fingers that gives 16,089 resistors. Before the bulks moved and the fingers became one instance, its reduced view had 152 instances, 2,637 resistors and 284 nodes.

### Against the full extraction

`make compare-extraction` holds the reduced view to Magic's full netlist with a second simulation. It is run at each layout change and is not a CI step. At tt_27 and ff_85 the pce bench first finds the 1 mW amplitude of ALL-S on the full extraction. `benches/compare/alls.sp` then runs each view of the power cells at that amplitude, with the schematic mode network, for 120 periods from the VOUT that the pce bench found. It judges the last 40 periods, counting in the output power the energy that the load capacitor gains in them, so that a view that settles a little away from the starting VOUT is not biased. Then it starts the same view from 0 V and takes the crossing of 90 % of its own VOUT. The script `benches/compare/run` judges the reduced and the exact views against the full one and fails when any figure is outside its tolerance or missing.

The run of 2026-12-25 at 02:51 UTC (`benches/compare/run -j 5 --options klu`) gave these figures. The run at 02:46 UTC with Sparse (`make compare-extraction COMPARE_JOBS=6`) printed the same figures to the digits shown. Since then the reduction moves the capacitance of an eliminated node whole to one neighbour, and the run of 08:26 UTC with Sparse (`make compare-extraction COMPARE_JOBS=2`) gave the same P_IN and t90 to the digits shown and PCE within 0.0001 points, on both views. Since the bulks moved to their ports and each device's fingers became one instance, the run of 09:48 UTC with Sparse (`make compare-extraction COMPARE_JOBS=4`) gave the reduced view 62.4805 % and 55.7084 %, within 0.001 points of the table, and the same P_IN and t90 to the digits shown. That run took 19.7 and 19.3 CPU s on the reduced view, 35.6 and 29.9 on the schematic and 98.9 and 93.3 on the full extraction, each with the schematic mode network.

| corner | view | PCE (%) | P_IN (mW) | VOUT (V) | t90 (us) | PCE against full (points) | P_IN against full | t90 against full |
|---|---|---|---|---|---|---|---|---|
| tt_27 | full | 62.4896 | 1.00004 | 0.79052 | 3.227 | | | |
| tt_27 | reduced | 62.4799 | 1.00109 | 0.79087 | 3.226 | -0.010 | +0.10 % | -0.03 % |
| tt_27 | exact | 62.4897 | 1.00004 | 0.79052 | 3.227 | +0.000 | +0.00 % | +0.00 % |
| tt_27 | schematic | 62.5366 | 1.02876 | 0.80202 | 3.010 | +0.047 | +2.87 % | -6.72 % |
| ff_85 | full | 55.7232 | 1.00167 | 0.74710 | 3.006 | | | |
| ff_85 | reduced | 55.7080 | 1.00280 | 0.74742 | 3.005 | -0.015 | +0.11 % | -0.03 % |
| ff_85 | exact | 55.7233 | 1.00166 | 0.74710 | 3.006 | +0.000 | -0.00 % | +0.00 % |
| ff_85 | schematic | 55.3830 | 1.03546 | 0.75724 | 2.823 | -0.340 | +3.37 % | -6.09 % |

The tolerances are 0.2 points of PCE, 1 % of P_IN and 5 % of t90. The reduced view stays within 0.015 points, 0.11 % and 0.03 %, about a tenth of each tolerance or less. The exact view matches the full extraction to the digits shown, as it should, since it differs only in where the capacitance of eliminated nodes goes and in the resistors dropped beside a thousandth of their value. The schematic misses P_IN by about 3 % and t90 by about 6 %, so the comparison tells wiring from none. The peak device voltage at 2 mW was not compared. Since the mode network was drawn, `make compare-extraction` also runs its draw bench on each of its views, and Mode network (Layout, After extraction) gives those figures.

### Cost

`make budget` runs the bridge bench of this page (four power cells in ALL-S, 10 us from 0 V at tt_27) on each netlist, three times each with the netlists taking turns, and reports the median run. The run of 2026-12-25 at 09:48 UTC, on one core while comparison runs used four others, gave these figures.

| netlist | instances | resistors | capacitors | equations | CPU s per simulated us, Sparse | with KLU |
|---|---|---|---|---|---|---|
| schematic | 40 | 0 | 0 | 205 | 0.620 (0.557 to 0.795) | 0.543 (0.536 to 0.598) |
| full extraction | 40 | 2,082 | 72 | 463 | 4.82 (4.60 to 4.88) | 2.20 (2.16 to 2.30) |
| reduced | 4 | 12 | 38 | 37 | 0.084 (0.081 to 0.085) | 0.080 (0.078 to 0.140) |
| exact | 40 | 904 | 60 | 365 | 2.24 (1.96 to 2.38) | 1.44 (1.39 to 1.49) |

The brackets give the least and the most of the three runs. Against the schematic the full extraction costs 7.8 times with Sparse and 4.1 times with KLU, the exact view 3.6 and 2.7 times, and the reduced view 0.14 and 0.15 times. Each run also spends about 4.6 s loading the kit, which the figures leave out. The reduced bridge gave a mean VOUT of 0.7903 V and a P_IN of 0.9333 mW, against 0.7900 V and 0.9324 mW on the full extraction and 0.8006 V and 0.9599 mW on the schematic, the same as before its fingers became single instances.

The reduced view was then about seven times cheaper than the schematic, which wrote each of the 40 fingers as an instance of its own. The plan's aim of a view no dearer than the schematic took four attempts. A schematic that wrote each power device as one instance with m and mult gave the same pce_alls_1mw to the last digit at tt_27 and ff_85, 63.0263 % and 55.9602 %, in about half the time (`signoff sim signoff/rect4.toml pce --corner tt_27,ff_85 --schematic --samples 0`, 11:17 UTC). It was taken back, because the schematic repeats each finger as an instance, so the rect4 benches on the schematic keep their full cost.

| attempt | cost against the schematic | comparison |
|---|---|---|
| exact view, every finger's terminals kept (03:07 UTC) | 12.8 times with Sparse, 5.9 with KLU | within, to the digits shown |
| fingers merged, each still an instance (03:07 UTC) | 1.09 times with Sparse, 1.10 with KLU | within |
| the same with the capacitors moved onto the ports of their nets, 18 capacitors in the bridge instead of 62 (one run each, about 02:44 UTC) | 0.632 against 0.633 CPU s per us for the merged view, no gain | not run |
| the same with each eliminated node's capacitance moved whole to its most conductive neighbour, 44 capacitors (08:41 UTC) | 1.05 times with Sparse, 1.11 with KLU | within, run of 08:26 UTC |
| bulks moved to their ports and each device's fingers one instance with m (09:48 UTC) | 0.14 times with Sparse, 0.15 with KLU | within, run of 09:48 UTC |

The comparison runs give the same picture for the whole of rect4 with its mode network (Against the full extraction, and rect4, After extraction).

### KLU

KLU gave the same figures as Sparse in both comparison runs above, on the schematic and on the reduced view, to 0.0001 points of PCE, and the pce bench at tt_27 on the schematic printed 63.0263 % with either solver. So we set `options = "klu"` under `[spice]` in `signoff/rect4.toml` for every bench, and the CI run of 03:30 UTC (93c33bd) failed. The balance bench's window run at ss_m40 in ND-PS at 2 mW found no DC operating point with KLU (gmin and source stepping both failed), so its free run started away from the held state. It took 3.36 mW in place of 2 mW, stored 0.83 mW in the load capacitor, and gave a balance error of 24.7 % against 5 %. The same bench passes with Sparse. The sign-off therefore keeps Sparse, and KLU stands in the pending list until that operating point converges with it. With KLU the schematic benches were no faster in that CI run either. The draw bench is the exception. It solves DC points only, and it sets `.options klu` in its own deck, which made it about four times cheaper on the mode network's reduced view and gave the same decode count as Sparse on the schematic at all 15 corners (Mode network, Layout).

## Projection of the CI budget

### Counts

The counts follow grosize architecture (sections Testbenches and Budgets) and the corner lists of the locked specification table. Apart from the measured cost, every number in this section is a count from those sections or an assumption of ours, and we give each count as a lower and an upper case.

A period at 13.56 MHz is 73.75 ns. A held run is 4 periods (0.295 us), and the fixture run that accepts a steady state is 40 periods (2.95 us). We assume that each amplitude step needs a held search of its own and that the fixture run is made once, at the found amplitude. A point at a stated input power then costs

| case | amplitude steps | held runs a step | periods | simulated us |
|---|---|---|---|---|
| lower | 2 | 4 | 72 | 5.31 |
| upper | 8 | 6 | 232 | 17.1 |

The lower case takes 2 steps because a secant search needs two. If a fixture run were made at every amplitude step, the upper case would double.

| bench | corners | simulated per corner | simulated us per corner |
|---|---|---|---|
| pce | 15 | one point | 5.3 to 17.1 |
| sweep | 15 | 28 points, 4 modes at 7 grid points | 149 to 479 |
| range | 15 | 18 points, best mode only, 1 dB steps from 0.05 mW to about 2.5 mW | 96 to 308 |
| startup | 15 | one point, then 23 to 150 us from 0 V | 28 to 167 |
| pce678 | 15 | one point at 6.78 MHz | 5.3 to 17.1 |
| draw | 15 | DC points only | 0 |
| balance | 3 | two points | 10.6 to 34.2 |

The startup run stops at the 90 % crossing or at 150 us. The lower case takes 23 us, the 2.3 time constants that a plain 1 kOhm and 10 nF load would need. pce678 simulates twice the time of pce, but at a step of a two-hundredth of its own period it takes the same number of time points, so we cost it as pce. The balance bench's saved currents add cost that this estimate leaves out.

Further assumptions per line:

- Mismatch is 30 pce points at tt_27.
- The faults that simulate are quarter_alls_nmos, which reruns pce at 15 corners, swap_gate_sense, which reruns the sweep at 15 corners, and swap_gate_decode, which reruns the DC draw bench. That is 435 points.
- The rect4nvt comparison runs pce and the sweep on rect4nvt at the 15 corners, also 435 points. A full copy of the rect4 benches would cost as much as the spec line.
- The Verilog-A check is one extracted point, and the model's own run costs nothing next to it.
- Every bench at every corner is one ngspice process that loads the kit once. We take 6.27 s a load, the longest kit loading of the runs above.
- A held run costs the same per time point as the fixture run.
- The extracted top adds modenet and the top-level wiring to the four power devices, so every projected figure is a floor for the top.

We multiply by the higher of the two runs, 6.11 CPU s per us for the extracted netlist with Sparse and 2.77 with KLU (both run A). The column at the schematic's cost (0.62 CPU s per us, run B) shows what a netlist as cheap as the schematic of 40 fingers would give.

### Projected CPU minutes

| item | budget | simulated us | kit loads | extracted, Sparse | extracted, KLU | at schematic cost | fits |
|---|---|---|---|---|---|---|---|
| rect4 spec benches at 15 corners | 40 CPU-min | 4,280 to 14,930 | 93 | 446 to 1,530 | 207 to 699 | 54 to 165 | no |
| mismatch, 30 samples of pce | 8 CPU-min | 159 to 513 | 30 | 19 to 55 | 10.5 to 27 | 4.8 to 8.5 | no |
| rect4 faults | 20 CPU-min | 2,310 to 7,440 | 45 | 240 to 763 | 111 to 348 | 29 to 82 | no |
| rect4nvt comparison | 15 CPU-min | 2,310 to 7,440 | 30 | 238 to 761 | 110 to 347 | 27 to 80 | no |
| Verilog-A check | 5 CPU-min | 5.3 to 17.1 | 1 | 0.6 to 1.8 | 0.3 to 0.9 | 0.2 to 0.3 | yes |
| all simulation | | | | 944 to 3,112 | 439 to 1,422 | 115 to 336 | |
| whole CI, wall time on 2 cores | 60 min | | | 472 to 1,556 | 220 to 711 | 57 to 168 | no |

The wall time on 2 cores is the simulation CPU time over two, so it assumes both cores are busy throughout and leaves out the build, DRC, LVS and extraction.

This study does not project the other lines. It did not time the cargo build or DRC and LVS. Extracting the two power cells took 5.1 CPU s in run A and 6.3 in run B, including signoff's own start. Each ngspice run peaked at 82 to 84 MB with four saved vectors, so two workers stay far below the 4 GB line, but the balance bench's current saves are not covered.

### What follows

With the full extraction only the Verilog-A check fits. Every other simulation line is over its budget with the full extraction, by 1.3 to 23 times with KLU and 2.4 to 51 times with Sparse, and the whole CI would need 3.7 to 26 hours on 2 cores. The sweep is 28 of the 49 points of a corner, and it is also what the swap_gate_sense fault and the rect4nvt comparison rerun, so it drives three of the lines.

Setting `option klu` in every bench that runs an extracted netlist is a one-line change that makes an extracted microsecond 2.2 to 2.7 times cheaper here. It is not enough on its own.

The reduced netlist of grosize architecture (section Budgets), made by merging parallel fingers and lumping strap resistance, is needed, because the full extraction costs 4.5 to 10.3 times the schematic. It is not enough either. Kit loading alone takes 9.7 of the 40 minutes of the spec line, and the rest of that line allows 0.42 CPU s per simulated us at the lower counts and 0.12 at the upper ones, while the schematic of 40 separate fingers already costs 0.50 to 0.62. A reduced netlist must therefore come well below the finger-level schematic, and the counts must also come down towards the lower case (warm-started amplitude searches, fewer sweep points or corners, fewer kit loads), or the budget lines must be planned again. In the extracted rect4_mp, the 1,070 resistors join only 99 nodes and 343 of them are above 1 MOhm, which is where a reduction would start.

## Bench costs on the schematic

The benches run on the schematic netlists, where a simulated microsecond of the whole block with its mode network costs about half a CPU second. The time below is that of one single-threaded ngspice process, from the writing of its deck to the end of its log, and it holds about 4 s of kit loading. The figures are from the sign-off run of 2026-12-24 at 01:10 UTC, which ran the sweep bench as well.

| bench | corners or samples | simulated us each | seconds each | seconds in all |
|---|---|---|---|---|
| pce | 15 corners | 4.1 to 6.8 | 4 to 7 | 89 |
| pce, mismatch | 30 samples at tt_27 | 5.3 | 5 to 7 | 176 |
| pce678 | 15 corners | 8.3 to 13.6 | 5 to 7 | 97 |
| startup | 15 corners | 7.5 to 10.6 | 8 to 14 | 144 |
| draw | 15 corners | DC only | 1 | 14 |
| draw, with the ten points beyond the rails | 15 corners | DC only | 3.5 (ff_85, run of 2026-12-24 at 07:40 UTC) | about 50 |
| sweep | 15 corners | 160 to 490 | 164 to 504 | 4,185 |

The sweep alone takes 70 CPU-minutes, so it is not in the sign-off yet (Mode network, Diode modes). A pce run made 4 to 11 ngspice transients in all, held runs and free fixture runs together, and a sweep corner 324 to 880. On the full extraction of the top the same benches would cost about ten times as much a microsecond, going by the measured cost above, which is why the rows are signed off on the reduced view (The reduced view). The sweep and range benches have since been reworked and put in the sign-off, and Sweep and range benches (Cost) gives their cost a point and a corner. Both stay over their lines of the budget, because the free run of a point costs more than the 3 CPU s that the plan allows for the whole point.

## CI wall time

| run | commit | wall time | user CPU | how |
|---|---|---|---|---|
| 2026-12-24, 04:25 UTC | LEF views, gen checks, one review table | 9 min 6 s | 15 min 47 s | `.ci/run` on a clean clone under `taskset -c 0,1`, with an empty HOME |
| 2026-12-24, 07:31 UTC | mode network with local selectors, draw bench beyond the rails | 15 min 57 s | see below | the same |
| 2026-12-24, 09:18 UTC | sweep bench and swap_gate_decode in sign-off | 46 min 50 s | 87 min 41 s | the same |
| 2026-12-24, 10:44 UTC | range bench moved out of CI, steady-state fixes (401c742) | 47 min 58 s | 89 min 16 s | the same |
| 2026-12-25, 00:27 UTC | sized rect4 and quarter_alls_nmos (e472703) | 41 min 30 s | 73 min 5 s | the same |
| 2026-12-25, 01:15 UTC | sizing documents and budget (90c70b4) | 37 min 41 s | 69 min 39 s | the same, with the other cores idle |
| 2026-12-25, 02:35 UTC | close-out of the sizing (8dda6e2) | 51 min 56 s | 96 min 42 s | the same, with comparison and budget runs on four to six other cores |
| 2026-12-25, 03:30 UTC | reduced view and KLU (93c33bd), failed on balance_2mw | 54 min 44 s | 102 min 2 s | the same, with a helper's builds and checks on other cores |
| 2026-12-25, 05:45 UTC | reduced view signed off, mode network drawn (d3fcdea) | 50 min 20 s | 93 min 20 s | the same, with the other cores idle |
| 2026-12-25, 06:37 UTC | wording of two notes (45bf304) | 48 min 19 s | 90 min 6 s | the same, with the other cores idle |
| 2026-12-25, 08:38 UTC | mode network signed off on its reduced view (1294c82) | 55 min 41 s | 101 min 48 s | the same, with comparison, budget and other simulation runs on up to five other cores |
| 2026-12-25, 10:22 UTC | reduced view with single instances, rect4 drawn (2797067) | stopped after 56 min in the spec group, at pce678 | | the same, with the other cores idle |
| 2026-12-25, 11:18 UTC | power devices of the schematic as one instance (b4620e0), failed in a test that still counted 40 fingers | 6 min 25 s | 7 min 54 s | the same |

The first run shared the machine with two other simulation jobs on other cores, so its wall time is an upper bound. Its sign-off took 372 s for the spec group, which held pce, pce678, startup and draw at 15 corners, balance at 3 and mismatch at 30 samples. In the second the spec group took 663 s, because the mode network grew from 24 to 70 devices and the draw bench from 8 DC states to 18 a corner, and the Python tests took 190 s. Its user CPU was not recorded.

The third run held the sweep at 15 corners as well, and its spec group took 2,454 s, of which the sweep is about three quarters. That leaves 13 minutes of the hour. The faults took 69 s, because swap_gate_decode reruns only the draw bench on its patched copy. swap_gate_sense, which reruns the sweep, runs only at a release, and the range bench, about 90 CPU-minutes at 15 corners, runs outside CI (Sweep and range benches, What is missing). The sweep line of the plan's budget is 20 CPU-minutes and the range line 10; both lines need planning again, since no point can cost less than its free run.

The run of 00:27 UTC ran the sign-off on the sized design. Its spec group took 2,113 s and its faults 145 s, against 69 s in the run of 09:18 UTC. The difference is mostly quarter_alls_nmos, which rebuilds the views and runs the pce bench at 15 corners on its copy. During most of it, other simulation jobs ran on four to six of the other cores. The run of 01:15 UTC had the machine to itself, and its 37 min 41 s is the figure to plan with. The two runs after it shared the machine with other simulation jobs and builds, and took 14 to 17 minutes longer on much the same benches, with a spec group of 2,581 s and 2,725 s. The second ran every bench with KLU and failed (The reduced view, KLU). The run of 05:45 UTC had the machine to itself again, with a spec group of 2,441 s and faults of 233 s. It took 12.6 minutes longer than the idle run of 01:15 UTC, although the benches that it ran are the same. We did not find the cause, and it leaves about 10 minutes of the hour. The run of 08:38 UTC added the mode network's draw bench on its reduced view at 15 corners, and swap_gate_decode on the patched layout's, which raised the faults from 233 s to 495 s and the spec group to 2,543 s. The reduced view has since been cut to about half its cost for that bench (Mode network, Layout). The run of 10:22 UTC had the other cores to itself and still had not finished the spec group after 56 minutes, its sweep alone taking 37 minutes from 10:38 UTC. We stopped it, since it would have ended past the hour. The run of 11:28 UTC, with each power device of the schematic as one instance with m, took 42 min 6 s, but that schematic was taken back, so the two-core figure is again over the hour.
