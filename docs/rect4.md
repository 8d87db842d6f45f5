# rect4

rect4 is the reconfigurable four-transistor bridge: two NMOS power cells (rect4_mn, M1 and M2), two PMOS power cells (rect4_mp, M3 and M4) and the mode network that connects each gate either to the opposite RF input or to its diode node (Mode network). grosize writes its schematic netlist to `cells/rect4.spice` and draws its layout from the same `Rect4` struct into `build/gds/rect4.gds` and `views/rect4.lef`. The top is drawn and clean in DRC and LVS, but `signoff/rect4.toml` does not yet name its layout, because the rows after extraction cost far more than CI can give them (Cost after extraction). Its rows are signed off on the schematic, and two of them already fail after extraction (After extraction). All of them stand in the pending list.

## Floorplan

![rect4 layout](pictures/rect4.png)

The picture is rendered from the built GDS by `make pictures` (`docs/pictures/render.py`). The cell is 66.03 by 102.52 um, 6,769 um2, against the specification's 20,000 um2 and our layout target of half of that.

The top is flat. The four power cells stand in a row above the mode network, in the order M4, M2, M1, M3, which is the order of the mode network's gate pins on its top edge. Each gate net runs up a 0.26 um metal 2 wire from its pin to its device's gate bar, about 4.4 um for G1 and G4 and about 9 um with one jog for G2 and G3. The drains of each RF pair share a metal 3 pad, which drops down its own side of the mode network to its pin on the bottom edge, and a narrow branch reaches the mode network's own RF bus. VOUT rises from the PMOS sources over the row to a strap along the top edge on metal 3, and VSS leaves the NMOS sources on metal 4 for the left edge. Branches on metal 4 reach the mode network's VSS and VOUT pins.

The top draws no well, tap or diffusion of its own, so every n-well keeps the outer p+ ring of its own cell, and each PMOS cell's outer ring is tied to VSS by a via stack. Every port is a pin on metal in the top cell, and G1 to G4 and the mode network's inner nets carry labels there as well.

| port | layer | edge |
|---|---|---|
| RFP, RFN | metal 3 | bottom |
| VOUT | metal 3 | top |
| VSS | metal 4 | left |
| DN, DP | metal 1 | right |

## Straps

The design's strap current is the hand equation's half-sine pulse of 90 degrees, 4.443 mA at 2 mW. Held steady states of the schematic at 2 mW at all 15 corners peak higher, at up to 3.71 mA in ALL-D, 4.68 mA in NS-PD, 5.18 mA in ND-PS and 8.01 mA in ALL-S at ff_m40, whose switches also conduct backwards (runs of 2026-12-25 between 08:40 and 09:15 UTC, whose scripts are not committed). The top's straps are therefore sized for 1.85 times the pulse, 8.22 mA, at the 0.65 mA per um of metal width that the kit module uses, which gives 12.65 um. That covers the RF pads and trunks, the VOUT strap and its legs and the VSS strap. The branches to the mode network are 2 um wide like its own buses, since they carry only the charge of the power gates, about 0.1 mA.

The power cells' own metal 2 straps are still sized for 4.443 mA and carry 6.25 mA at that density, so they stand in the pending list until the design's current follows the worst mode.

## Checks

`signoff run signoff/rect4.toml -D rect4_layout=build/gds/rect4.gds --only drc,lvs,pex -v` (2026-12-25, 09:48 UTC) passed every item. DRC found nothing in the kit's KLayout deck or in Magic's full rules, LVS matched 110 devices and 6 ports with their sizes, and pex gave 1,182 fF of wiring on 6,969 resistors. OpenROAD reads `views/rect4.lef` with no warning (`make check-lef`), and the guard-ring check passes on the top with the mode network's well nets (`make check-rings`). Both run in `make test`. signoff's lef check and the area row run only once the layout is named.

## After extraction

`make compare-extraction` extracts the top with its layout named for that run only, writes its reduced view, and runs the pce bench at tt_27 and ff_85 and the startup bench at tt_27 on Magic's full netlist, on the reduced view and on the schematic. Magic's netlist has 192 fingers and 6,969 resistors, and the reduced view 74 instances on 228 nodes with 1,212 resistors. The run of 2026-12-25 at 09:48 UTC (`make compare-extraction COMPARE_JOBS=4`, Sparse) gave these figures.

| corner | netlist | pce_alls_1mw (%) | amplitude at 1 mW (V) | t90 at 1 mW (us) | CPU s, pce and startup together |
|---|---|---|---|---|---|
| tt_27 | full extraction | 62.2661 | 1.05523 | 3.269 | 2,682 |
| tt_27 | reduced view | 62.2900 | 1.05493 | 3.268 | 244.5 |
| tt_27 | schematic | 63.0263 | 1.04533 | 3.084 | 37.8 |
| ff_85 | full extraction | 55.6823 | 1.02941 | | 1,053 |
| ff_85 | reduced view | 55.6819 | 1.02941 | | 98.5 |
| ff_85 | schematic | 55.9602 | 1.01785 | | 16.4 |

The reduced view stays within 0.024 points of the full extraction's PCE and 0.05 % of its t90, against the 0.2 points and 5 % of the Budgets section. On the full extraction the wiring costs 0.76 points of PCE at tt_27 and 0.28 at ff_85 against the schematic, asks for a 0.9 % and 1.1 % larger amplitude for the same 1 mW, and slows the start to 90 % by 6.0 % at tt_27. The peak device voltage at 2 mW was not compared.

At sf_m40 the extracted top does not start from 0 V in ALL-S at the 0.5 mW amplitude, where the schematic starts. The sweep then gives no 0.5 mW figure in any mode (Sweep and range benches, The sweep), so pce_best_0p5mw and pce_best_min fail there after extraction. The stall comes from the wiring capacitance on the enables of the G3 and G4 switch NMOS.

## Cost after extraction

The reduced top costs about seven times its schematic in these benches, 244.5 against 37.8 CPU s at tt_27 and 98.5 against 16.4 at ff_85. The power cells on their own cost 0.14 times their schematic (Simulation budget, The reduced view), so nearly all of it is the mode network's 1,089 resistors among 220 nodes, whose matrix Sparse factors with much fill. On the spec group, which takes about 2,500 s of wall time on the schematic (Simulation budget, CI wall time), seven times would put CI at several hours, so `signoff/rect4.toml` does not name the top's layout and every row after extraction stands in the pending list. The view before the bulks moved and the fingers became single instances took 616 CPU s for the startup bench alone at tt_27 (run of 09:17 UTC), where the view above took 153 s of run time.

## What is not done

- The table after extraction at every corner and the mismatch row at 30 samples, with the worst corner and margin of each row.
- signoff's area, lef and lvs items for the top, which run once its layout is named, and the fault open_vout_strap, which needs lvs:rect4.
- quarter_alls_nmos, swap_gate_sense and swap_gate_decode on the rows after extraction of the top.
- The power cells' straps for the worst-mode current.
