# Mode network

modenet connects the gate of each power device of rect4 either to the opposite RF input, which makes the device a cross-coupled switch, or to its diode node, which makes it a diode. DN selects the NMOS pair and DP the PMOS pair, and with both pins low the block is ALL-S. grosize generates the cell from the `[modenet]` table of `designs/rect4.toml` into `cells/modenet.spice`, and draws its layout from the same list of devices into `build/gds/modenet.gds` and `views/modenet.lef`. Its rows are signed off on the reduced view of its extraction (Layout).

In the diode modes the RF inputs swing a diode drop past both rails, from about 0.65 V below VSS to about 0.7 V above VOUT at 2 mW. A pass device that the mode table turns off must stay off over that whole swing, and the network below is built so that it does.

## Circuit

Every switch path and every NMOS diode path is a full transmission gate, and each PMOS diode path is one PMOS. The off level of every pass device comes from a local selector of its own RF input, so no device is gated from a single rail held at the RF peak.

| node | level | what it serves |
|---|---|---|
| VHP, VHN | max(VOUT, RFP), max(VOUT, RFN) | wells of the PMOS that touch that input, supply of its level shifters |
| VLP, VLN | min(VSS, RFP), min(VSS, RFN) | off level of the switch NMOS gates and of their clears |
| DNHN, DNHP, DPHN, DPHP | the input's VH while the pin is high, VSS while it is low | gates of the switch PMOS and of the first G3 and G4 enables |
| DNHNB, DNHPB, DPHNB, DPHPB | the complement | gates of the PMOS diode paths |
| NG1 to NG4 | follows the opposite input while the pin is low, the input's VL while it is high | gates of the switch NMOS |
| NC1 to NC4 | VOUT while the pin is high, the input's VL while it is low | gates of the clears and of the NMOS diode paths |
| QE3, QE4 | the middle of the split G3 and G4 enables, VSS while DP is high | |
| DNB, DPB | the mode pins inverted from VOUT | |

Each selector is two cross-gated devices: one ties the node to its rail while the input is inside the rails, the other ties it to the input once the input passes the rail. With an RF pin exactly at VOUT or VSS both are off, so a narrow long keeper holds the node at its rail. The switch PMOS gates are level-shifted into the VH of their own input by a cross-coupled pair. At start-up, with no supply at all, a native nfet_03v3_nvt from the mode pin with its gate at VSS passes the pin's 0 V to the shifted gate, and once the pin is high it is off at a Vgs of -VOUT. When VOUT is up an NMOS gated from the inverted pin holds the low level firmly.

The switch NMOS of G1 and G2 take their enable from the partner gate, G2 for G1 and G1 for G2. That gate follows the opposite input while DN is low and sits at VSS while DN is high, so the enable never joins one input's high to the other's low. G3 and G4 carry the large gates of M3 and M4 and follow their input late, so their enables take the opposite RF input itself, through two PMOS in series whose middle is held at VSS while DP is high. Each clear pulls its NG node to the VL of the switch's own input. The clear's gate NC sits at that same VL while the pin is low, through a weak NMOS gated by NG, which is high in exactly the half-cycle in which VL dips, so the clear is off with its gate at its source's level and needs no supply to stay so.

| devices | type | W / L (um) | role |
|---|---|---|---|
| XHP1, XHN1 | pfet_01v8_lvt | 8 / 0.35 | VH to VOUT while the input is below VOUT |
| XHP2, XHN2 | pfet_01v8_lvt | 24 / 0.5 | VH to the input once it is above VOUT |
| XKHP, XKHN | pfet_01v8_lvt | 0.42 / 0.5 | VH keepers |
| XLP1, XLN1 | nfet_01v8_lvt | 1 / 0.15 | VL to VSS while the input is above VSS |
| XLP2, XLN2 | nfet_01v8_lvt | 4 / 0.15 | VL to the input once it is below VSS |
| XKLP, XKLN | nfet_01v8_lvt | 0.42 / 4 | VL keepers |
| XINP, XINN, XIP, XIN | pfet_01v8, nfet_01v8 | 0.84, 0.42 / 0.15 | DN and DP inverters |
| XUA1 to XUA4, XUB1 to XUB4 | pfet_01v8_lvt | 0.42 / 1 | cross-coupled shifter pull-ups |
| XCB1 to XCB4 | nfet_01v8_lvt | 1 / 0.15 | pull down the inverted shifter output while the pin is high |
| XCA1 to XCA4 | nfet_01v8_lvt | 4 / 0.15 | pull down the shifter output from the inverted pin |
| XZ1 to XZ4 | nfet_03v3_nvt | 16 / 0.5 | the shifter output's low level with no supply |
| XE1, XE2 | pfet_01v8_lvt | 2 / 0.5 | enables of the G1 and G2 switch NMOS, from the partner gate |
| XE3A, XE3B, XE4A, XE4B | pfet_01v8_lvt | 4 / 0.35 | enables of the G3 and G4 switch NMOS, split |
| XQ3, XQ4 | nfet_01v8_lvt | 1 / 0.15 | hold the middle of a split enable at VSS |
| XC1 to XC4 | nfet_01v8_lvt | 1 / 0.15 | clear a switch NMOS gate to VL |
| XNU1 to XNU4 | pfet_01v8_lvt | 2 / 0.35 | pass the pin to the clear's gate |
| XND1 to XND4 | nfet_01v8_lvt | 0.42 / 1 | hold the clear's gate at VL |
| XS1N, XS2N / XS1P, XS2P | nfet_01v8_lvt / pfet_01v8_lvt | 8 / 0.15, 46 / 0.35 | switch paths of G1 and G2 |
| XD1N, XD2N / XD1P, XD2P | nfet_01v8_lvt / pfet_01v8 | 8 / 0.15, 2 / 0.15 | diode paths of G1 and G2 |
| XS3N, XS4N / XS3P, XS4P | nfet_01v8_lvt / pfet_01v8_lvt | 16 / 0.15, 44 / 0.5 | switch paths of G3 and G4 |
| XD3P, XD4P | pfet_01v8_lvt | 32 / 0.5 | diode paths of G3 and G4 |

The switch paths use low-threshold devices because in ALL-S their gates see no more than VOUT, about 0.8 V at 1 mW, and at start-up only the RF drive. The PMOS that leak from VOUT or a selector into an RF pin are 0.5 um long. The switch PMOS of G3 and G4 are 44 um wide, against 32 um before, because a well on VH loses the forward body bias that a well on VOUT gave them in ALL-S. The natives are 16 um wide. At 8 um the capacitive kick of the switch PMOS gates lifted the shifted gates at start-up, and ALL-S at 0.5 mW stalled from 0 V at ss_m40 (VOUT 0.018 V at 150 us, runs of 2026-12-24 at about 06:55 UTC), where 16 um starts it in 12 us. The sizes are a starting point for the sizer.

Every small device carries the source and drain of one contacted finger, 0.285 um long. Without them the kit's junctions have no area, and at ss and -40 C a 16 um junction forward biased by 0.7 V then passes about 2 mA instead of the 0.4 uA it passes with its diffusion given. In the networks before this one that artefact made the DC points below VSS fail on junctions and helped start-up at the cold corners.

## How it works

- **ALL-S.** Every switch path is a transmission gate whose PMOS gate sits at 0 V and whose NMOS gate follows the opposite input. The RF nodes stay within a switch drop of the rails, so each VH is close to VOUT and each VL to VSS.
- **NS-PD.** The G3 and G4 switch paths are off, their PMOS gated and welled at the VH of their input and their NMOS gated at its VL. G3 and G4 sit at VOUT through XD3P and XD4P, whose gates are at 0 V.
- **ND-PS.** The mirror of NS-PD. NG1 and NG2 sit at VL, so XS1N and XS2N stay off when their input falls below VSS.
- **ALL-D.** Every switch path is off in the same way, and every enable is split or tied to a rail, so no mode-network device joins one input's high to the other's low.
- **Start-up.** At 0 V of VOUT the switch PMOS gates get 0 V from the pins through the natives. XE1, XE2, XE3B and XE4B are gated straight from the pins, and the clears and the NMOS diode paths are held at VL by the RF-driven NC pull-downs. Nothing on the start-up path needs VOUT or a latch powered from VH.

One rule holds only in part. In the hybrid modes the active pair's switch NMOS, its clear and the clear's gate devices see the whole amplitude between one input's high and the other's low. That is the same figure as the gate-to-drain voltage of M1 and M2 in those modes, and the peak-voltage study below finds the power devices setting the largest voltage at every corner but one, where it is XS1N at 1.872 V.

## Results on the schematic

The figures below are from the sign-off run of 2026-12-24 at 07:18 UTC (spec group only, schematic items) and the start-up and peak-voltage studies started at 07:01 and 07:18 UTC, all with the network as tabled above. The previous network's pce and startup figures come from `signoff sim` runs at 04:50 UTC of the landed netlist, the one of the sign-off run of 01:34 UTC.

| corner | pce_alls_1mw (%) | previous | t90 at 1 mW (us) | previous | decode_errors | 0.5 mW start, t90 (us) | previous, with diffusion |
|---|---|---|---|---|---|---|---|
| tt_m40 | 64.70 | 64.80 | 3.12 | 3.08 | 0 | 7.17 | 7.03 |
| tt_27 | 63.04 | 62.97 | 3.04 | 3.04 | 0 | 6.07 | 6.03 |
| tt_85 | 59.99 | 59.95 | 3.08 | 3.08 | 0 | 5.66 | 5.66 |
| ss_m40 | 66.82 | 66.68 | 3.86 | 3.67 | 0 | 12.01 | none, 0.029 V at 150 us |
| ss_27 | 64.67 | 64.73 | 3.52 | 3.45 | 0 | 7.36 | 7.21 |
| ss_85 | 63.04 | 63.01 | 3.45 | 3.41 | 0 | 6.51 | 6.48 |
| ff_m40 | 63.32 | 63.24 | 2.67 | 2.64 | 0 | 5.74 | 5.66 |
| ff_27 | 59.92 | 59.85 | 2.72 | 2.71 | 0 | 5.19 | 5.18 |
| ff_85 | 55.84 | 55.75 | 2.86 | 2.86 | 0 | 5.04 | 5.03 |
| sf_m40 | 67.27 | 66.68 | 4.41 | 4.41 | 0 | 8.98 | no steady state found |
| sf_27 | 63.42 | 62.94 | 3.52 | 3.38 | 0 | 8.02 | 7.07 |
| sf_85 | 60.88 | 60.75 | 3.27 | 3.23 | 0 | 5.96 | 5.81 |
| fs_m40 | 66.10 | 66.17 | 2.97 | 2.93 | 0 | 7.25 | 7.25 |
| fs_27 | 62.04 | 61.99 | 3.05 | 3.05 | 0 | 6.62 | 6.59 |
| fs_85 | 57.58 | 57.52 | 3.23 | 3.23 | 0 | 6.47 | 6.44 |

The ALL-S row moves by -0.10 to +0.59 points, and t90 at 1 mW by at most 1.05 times (ss_m40). mode_draw is 0.738 uA at ff_85 against 0.349 uA before, under its 2 uA. fs_85 draws 2.14 uA, over 2 uA, but the row holds at ff_85 only. The mismatch row's least sample is 62.91 % with a sigma of 0.056 points, the 6.78 MHz row's least corner is ff_85 at 56.38 %, and the energy balance errs by at most 0.012 % at 0.5 mW and 0.0073 % at 2 mW.

The 0.5 mW start now crosses 90 % at all 15 corners. The previous network, given the same diffusion, stalls at ss_m40 at 0.029 V, and as landed, without it, at 0.086 V. Its held search at 0.5 mW at sf_m40 ends in two held states at one amplitude and finds no steady state, so that corner has no start for it. The start-up study integrates the drain current of every enable and clear from 0 V. At 1 mW the clears carried 0.09 to 1.5 pC against 10 to 14 pC through the enables and about 8.5 nC into the load and the 10 nF, so they no longer fight the enables.

### Peak device voltage at 2 mW

`benches/study/vpeak/run` finds the held steady state of each mode at exactly 2 mW from the hand guess and names the device and terminal pair of the largest |Vgs|, |Vgd| or |Vds| over the probe list that grosize writes. All four modes settled at all 15 corners (run of 07:18 UTC), ALL-D included, which the previous network reached at 5 of them.

| corner | largest (V) | mode | device | largest in ALL-D (V) | ALL-D PCE (%) |
|---|---|---|---|---|---|
| tt_m40 | 1.878 | ND-PS | XM3 gate to drain | 1.598 | 41.7 |
| tt_27 | 1.882 | ND-PS | XM4 gate to drain | 1.620 | 43.6 |
| tt_85 | 1.870 | ND-PS | XM4 gate to drain | 1.618 | 45.2 |
| ss_m40 | 1.909 | NS-PD | XM2 gate to drain | 1.632 | 39.5 |
| ss_27 | 1.900 | ND-PS | XM4 gate to drain | 1.618 | 41.3 |
| ss_85 | 1.884 | ND-PS | XM4 gate to drain | 1.613 | 43.3 |
| ff_m40 | 1.862 | ND-PS | XM3 gate to drain | 1.602 | 44.0 |
| ff_27 | 1.867 | ND-PS | XM3 gate to drain | 1.619 | 45.7 |
| ff_85 | 1.844 | ND-PS | XM4 gate to drain | 1.601 | 45.5 |
| sf_m40 | 1.910 | NS-PD | XM2 gate to drain | 1.669 | 40.0 |
| sf_27 | 1.894 | NS-PD | XM1 gate to drain | 1.622 | 41.9 |
| sf_85 | 1.872 | NS-PD | XMN.XS1N gate to source | 1.589 | 43.7 |
| fs_m40 | 1.891 | ND-PS | XM3 gate to drain | 1.645 | 43.4 |
| fs_27 | 1.891 | ND-PS | XM4 gate to drain | 1.656 | 44.6 |
| fs_85 | 1.838 | ND-PS | XM4 gate to drain | 1.600 | 42.5 |

Every device stays at or under 1.95 V in every mode. The margin is 40 mV at sf_m40 and ss_m40, set by the gate-to-drain voltage of the power devices in the hybrids, which the sizer has to keep.

## Swapped gate sense

The fault swap_gate_sense (`tests/faults/swap_gate_sense.patch`) trades the selects of the two transmission gates that choose G1, so G1 is a diode to VSS where the mode table makes it a switch and the other way round. The patch changes the generator, so the schematic and a later layout change together. The sweep ran on the patched schematic at all 15 corners beside the clean one (runs of 2026-12-24 at 07:51 UTC, `signoff sim signoff/rect4.toml sweep --schematic -j 3` in a patched copy and in the project).

| corner | pce_best_0p5mw, clean (%) | 0.5 mW start, clean (us) | pce_best_0p5mw, patched (%) | 0.5 mW start, patched (us) |
|---|---|---|---|---|
| tt_m40 | 70.09 | 7.2 | none | stalls |
| tt_27 | 69.22 | 6.1 | 64.64 | 8.3 |
| tt_85 | 67.24 | 5.7 | 63.20 | 7.7 |
| ss_m40 | 67.16 | 11.7 | none | stalls |
| ss_27 | 67.72 | 7.4 | 62.14 | 22.5 |
| ss_85 | 67.15 | 6.5 | 61.88 | 8.5 |
| ff_m40 | 71.82 | 5.7 | 67.84 | 14.6 |
| ff_27 | 69.17 | 5.2 | 65.88 | 7.4 |
| ff_85 | 65.04 | 5.0 | 62.14 | 7.0 |
| sf_m40 | 61.03 | 8.9 | 58.30 | 17.8 |
| sf_27 | 67.98 | 8.0 | 62.59 | 8.7 |
| sf_85 | 66.60 | 6.0 | 62.51 | 7.5 |
| fs_m40 | 71.63 | 7.2 | 65.69 | 9.6 |
| fs_27 | 69.84 | 6.6 | 64.51 | 8.9 |
| fs_85 | 65.36 | 6.5 | 59.54 | 7.8 |

In ALL-S the patched block has M1 tied off as a diode, so three switches and a diode carry it. It still gives 58 to 68 % at 0.5 mW at 13 corners, over the row's 50 %. At tt_m40 and ss_m40 it stalls from 0 V, so the sweep prints no 0.5 mW figure and pce_best_0p5mw/schematic fails there, which is what catches the fault. The catch rests on those two cold starts only. Elsewhere the patch costs 2.7 to 6.0 points at 0.5 mW and slows the start by up to about 3 times.

swap_gate_decode holds the same patch to mode_decode after extraction, where the draw bench finds G1 wrong, and it runs in every sign-off. Its build rebuilds the views and the reduced view, so the patched layout is the one judged. swap_gate_sense reruns the sweep at 15 corners, which costs as much as the sweep itself, so its entry has `release = true` and runs only at a release. That entry has not been run yet, so its catch stands on the sweep run above.

## Draw and decode

The draw bench holds VOUT at vdd and puts modenet alone through the four modes, with the RF pins at 0 V and vdd in the two opposite senses in which they move. With the gates floating it takes the current drawn from VOUT and from the mode pins that are high. Then it holds every gate at the level of its mode-table node and steps one gate at a time by 10 mV either side, which gives the DC conductance of that gate to each other source. A gate is decoded right only when the path to its own node is under 50 kOhm and every other path conducts less than a hundredth of it.

It then adds ten points beyond the rails, in the modes whose diodes take an RF pin there. In NS-PD and ALL-D one pin sits at VOUT plus 0.7 V, in ND-PS and ALL-D one pin at -0.7 V, each with the other pin at the opposite rail and in both senses, and in ALL-D both pins at once. VOUT and the mode pins sit at the mode's own VOUT at 2 mW, 1.1 V in the hybrids and 0.9 V in ALL-D. An off device can be saturated there, so its conductance says little, and a gate counts as wrong when the current that the other paths push into it, times the resistance of its own path, moves it by more than 20 mV. decode_errors counts the gates that are wrong in any mode, state or point.

| netlist | decode_errors at tt_27 | what the points beyond the rails find |
|---|---|---|
| the cell | 0 | nothing, at all 15 corners |
| the previous network | 4 | every gate in ALL-D and both hybrids, among them G3 moved 577 mV when RFN is at -0.7 V, through the switch NMOS gated at VSS |
| the cell with the switch PMOS of G3 gated by DP | 1 | G3, moved 94 to 166 mV when RFN is 0.7 V above VOUT |

We do not put both RF pins at the same level. The switch NMOS are driven by the RF pins themselves, so with both pins at 0 V a switch path is open by design, and in operation the pins always move in opposite senses.

## Energy balance

The balance bench (`benches/balance/balance.py`) checks the PCE measurement at 0.5 mW in ALL-S and at 2 mW in the best mode, at tt_27, ss_m40 and ff_85. Since every voltage and current comes from one solution of the circuit, the element powers cancel at each time step, and what is left is the energy the 10 nF gains over the window. So the bench catches a wrong P_IN or P_OUT, a window that has not settled and power into an element that it does not see, but not a fault of the models.

## Layout

![modenet layout](pictures/modenet.png)

The picture is rendered from the built GDS by `make pictures` (`docs/pictures/render.py`). The cell is 39.73 by 61.23 um, 2,433 um2 against our layout target of 2,500 um2.

The devices stand in three bands, from the top edge, which will face the power devices, to the bottom edge, which will face the RF straps. The top band holds the VHP and VHN wells side by side, three rows each. Their tall top rows hold the selector, switch and diode PMOS of the wide paths, and the rows below them the enables and the diode PMOS of G1 and G2. The middle band holds the NMOS in the substrate in three rows of about 2 um fingers, with the small VOUT well of the inverters to their right. The four native devices have the bottom band to themselves, eight fingers of 2 um each, because their thick oxide cannot abut the thin-oxide rows. A p+ frame on VSS runs round the cell with p+ stripes between the bands and blocks, and each well has an n+ ring on its bulk net inside it. The rings are drawn on tap and li alone, so that metal 1 and metal 2 cross them.

Each device takes the fewest equal fingers that fit its row. A finger's width is rounded to the 5 nm grid, and the drawn total may miss W by up to a thousandth, far inside the 1 % to which LVS holds sizes. Without the rounding a width such as the 40.69 um of XS3P splits on the grid only into 13 fingers or 2, and 2 do not fit the tall row.

Narrow fingers leak more. At fs_85 a pfet_01v8_lvt of L = 0.5 um with its gate at its source passes 0.055 uA per um of width in fingers of 3.13 um, 0.041 in fingers of 5 um, 0.032 in fingers of 7 um and 0.031 as one 40.69 um device, because the kit bins its models by the width of a finger. The first layout had the switch PMOS of G3 and G4 in 13 fingers of 3.13 um in the middle row, so they leaked 1.8 times what the schematic predicts. The draw bench then found G3 and G4 wrong at fs_85 after extraction, with a path of 3.14 mS to VOUT against 42.9 uS to RFN, a ratio of 73 where it asks for 100, and the draw at ff_85 was 1.12 uA against 0.70 uA on the schematic. Both devices now stand in the tall row in 4 fingers of 10.175 um.

Each terminal strap drops a metal 2 stub to a metal 1 track in the channel above or below its row, and vertical metal 2 spines join a net's tracks across the channels. Every inner net with a track is labelled on metal 1, which covers the nets that the benches probe (NG1 to NG4, DNB, DPB, VHP, VHN, VLP and VLN).

The sources of the switch and diode paths are the exception. Two gates whose paths reach the same port would otherwise share that port's wiring, and a shared resistance of more than about 1 % of a path's on-resistance makes the draw bench count a wrong path between the two gates. So each such source has a strap of its own to its pin, on a metal 3 drop to a 2 um metal 3 bus for RFP and RFN, and through via 3 on a metal 4 run to a 2 um metal 4 bus for VSS and VOUT. Drops of one net that come closer than the metal 3 space are drawn as one wide drop. The resistance that two gates share before a pin is 0.3 to 0.7 ohm, where the first layout had 17 to 24 ohm on RFN, RFP and VSS, against about 3 ohm for 1 % of G1's switch. Those pins are therefore on metal 3 and metal 4, and the cell routes on four metals where the plan asked for two.

| port | layer | edge |
|---|---|---|
| G1 to G4 | metal 2 | top |
| RFP, RFN | metal 3 | bottom |
| VOUT, VSS | metal 4 | left |
| DN, DP | metal 1 | right |

### Checks

`signoff/rect4.toml` names the cell with its layout, its LEF and its reduced view. `signoff run signoff/rect4.toml --only drc,lvs,pex,lef,rebuilt -v` (2026-12-25, 08:37 UTC) passed every item. DRC found nothing in the kit's KLayout deck or in Magic's full rules, LVS matched 70 devices and 10 ports with their sizes on the reduced view, pex gave 684.2 fF of wiring on 2,637 resistors, and the lef check found the 10 pins on their nets and no metal outside a PIN or OBS. OpenROAD reads `views/modenet.lef` with no warning (`make check-lef`). The guard-ring check passes on the cell with every device judged and VOUT, VHP and VHN as the well nets, and `make test` runs both in CI.

### After extraction

`make reduced` extracts the cell with Magic and writes its reduced view, 70 instances on 220 nodes with 1,089 resistors and 831 capacitors, from Magic's 152 fingers, 4,616 resistors and 1,590 capacitors (Simulation budget, The reduced view). The draw bench then judges mode_draw and mode_decode on it. `signoff sim signoff/rect4.toml draw -j 4` (09:42 UTC, four corners at a time on a machine that other jobs shared) gave these figures.

| corner | i_mode_ua | decode_errors | wall time of the run (s) |
|---|---|---|---|
| tt_m40 | 0.00016 | 0 | 19 |
| tt_27 | 0.00258 | 0 | 14 |
| tt_85 | 0.0967 | 0 | 9 |
| ss_m40 | 0.00016 | 0 | 24 |
| ss_27 | 0.00035 | 0 | 13 |
| ss_85 | 0.0120 | 0 | 10 |
| ff_m40 | 0.00025 | 0 | 21 |
| ff_27 | 0.0311 | 0 | 20 |
| ff_85 | 0.708 | 0 | 10 |
| sf_m40 | 0.00016 | 0 | 18 |
| sf_27 | 0.00068 | 0 | 16 |
| sf_85 | 0.0121 | 0 | 11 |
| fs_m40 | 0.00086 | 0 | 19 |
| fs_27 | 0.140 | 0 | 15 |
| fs_85 | 2.06 | 0 | 8 |

The same bench on the view before the bulks moved and the fingers became single instances (08:31 UTC, four corners at a time on otherwise idle cores) gave the same decode count and the same draws to four digits, in 10 to 45 s a corner and 377 s in all, against 227 s here.

mode_draw is 0.708 uA at ff_85 against 0.699 uA on the schematic and a limit of 2 uA. fs_85 draws 2.06 uA, over 2 uA, but the row holds at ff_85 only. Every gate decodes right at every corner. The least margin is at fs_85, on G3 and G4 in NS-PD and ALL-D, where the diode path to VOUT conducts 3.15 mS and the off switch to the opposite input 28.3 uS, a ratio of 111 against the 100 asked (the fs_85 deck of either run, rerun at 08:39 and 09:44 UTC with the two conductances printed). The schematic gives 136 there. The diode path loses a fifth of its conductance to wiring, 34 ohm from the G3 pin to the drains of XD3P and 27 ohm from its sources to the VOUT pin, by a nodal solve of the reduced view's resistors.

`make compare-extraction` (09:48 UTC, four jobs on four cores) runs the draw bench on Magic's full netlist, on the reduced view and on the schematic at tt_27 and ff_85.

| corner | netlist | i_mode_ua | decode_errors | CPU s of the bench |
|---|---|---|---|---|
| tt_27 | full extraction | 0.002582 | 0 | 58.1 |
| tt_27 | reduced view | 0.002582 | 0 | 12.9 |
| tt_27 | schematic | 0.002535 | 0 | 7.4 |
| ff_85 | full extraction | 0.7079 | 0 | 27.5 |
| ff_85 | reduced view | 0.7080 | 0 | 13.3 |
| ff_85 | schematic | 0.6986 | 0 | 6.6 |

The reduced view gives the full extraction's draw within 0.01 %, against the 5 % it is held to, and the same decode count. The run of 08:48 UTC, on the view before the bulks moved and the fingers became single instances, gave the same figures. The bench on the reduced view costs about twice the schematic here. Its 15 corners took 227 s of run time in the sign-off run above, against about 51 s on the schematic in the runs of 08:16 UTC, so the draw bench costs a sign-off about three more minutes of one core, and swap_gate_decode as much again.

### Cost of the bench

Three changes made the bench cheap enough for every corner. The reduced view used to share each eliminated node's capacitance among all its neighbours, which joined every terminal of a net to every terminal of the nets beside it, 18,850 capacitors where Magic wrote 1,668. Sparse's matrix then filled, and one operating point of the cell took 0.98 s. grosize now moves the capacitance of an eliminated node whole to its most conductive neighbour (Simulation budget, The reduced view), which gave 0.20 s. The draw bench also solves with KLU, which gave 0.038 s, against 0.0043 s for the schematic with Sparse (one operating point at ff_85 in ALL-S on the layout before the change of rows, runs of 07:59 to 08:06 UTC). KLU failed a transient bench at one corner (Simulation budget, The reduced view), so only this bench, which solves DC points alone, uses it. With both solvers the draw bench on the schematic gave the same decode count at all 15 corners, and draws that differ by at most one in the fifth digit (`signoff sim signoff/rect4.toml draw --schematic -j 2`, both ending at 08:16 UTC).

At ff_85 the whole bench took 371 CPU s on the first reduced view (comparison of 05:26 UTC), and on the same layout 66 s with the capacitance moved whole and 17 s with KLU as well (runs ending at 08:10 and 08:11 UTC), with the same draw and decode count in all three. Last, the bulks moved to their ports and each device's fingers became one instance with m (Simulation budget, The reduced view). The bench at ss_m40, its dearest corner, then took 20.2 CPU s against 44.7 s before, with the same draw to five digits and no decode error (runs of about 09:40 UTC on one core). Moving the bulks alone gave 34.6 s and single instances alone 36.9 s.

## How we got here

The first network chose its switch NMOS enables on a start-up study of three candidates at tt_27, ss_m40 and fs_m40 (run of 2026-12-24 at 01:24 UTC). A network gated from the inverted pins stalled at ss_m40, one with native devices beside the switch NMOS started everywhere but was not off with its gate at 0 V and decoded two gates wrong, and the RF-enabled network started fastest and decoded right, so it was chosen. The scripts and netlists of that study are in the history of `benches/study/startup/`.

That network gated each off switch PMOS at VOUT and each off switch NMOS at VSS, so in ALL-D the first conducted at the upper RF peaks and the second at the lower ones, and ALL-D found no steady state at 10 of 15 corners. A schematic study of five selector networks followed before this one. Splitting each switch NMOS with a clamped middle let the selectors float and cost 0.3 to 0.6 points of ALL-S. Stronger selectors with split PMOS clamps failed the points beyond the rails in ND-PS, where the clamps conduct with their middle below VSS. Enables and clear gates that fed each other latched wrong at DC until the clear's gate pull-down was made weak. Enables of G3 and G4 taken from the partner gate lost 2.9 points at 0.5 mW at ss_m40, and a stiff VH keeper moved G2 by up to 54 mV at the points beyond the rails. Those runs were made on netlists without diffusion, and only their conclusions are kept here.
