* The mode network of rect4 as grosize generated it before the off devices were
* held over the RF swing (RF-enabled switch NMOS, clears on VSS), kept for comparison.
* Each device carries the source and drain of one contacted finger, 0.285 um long,
* as the generator now writes them.

.subckt modenet RFP RFN VOUT VSS DN DP G1 G2 G3 G4
XE1 NG1 DN RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC1 NG1 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XE2 NG2 DN RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC2 NG2 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XE3 NG3 DP RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC3 NG3 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XE4 NG4 DP RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC4 NG4 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XIP DPB DP VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XIN DPB DP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XS1N G1 NG1 RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XS1P G1 DN RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=46 ad=13.11 as=13.11 pd=92.57 ps=92.57
XD1N G1 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XD1P G1 NG2 VSS VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XS2N G2 NG2 RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XS2P G2 DN RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=46 ad=13.11 as=13.11 pd=92.57 ps=92.57
XD2N G2 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XD2P G2 NG1 VSS VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XS3N G3 NG3 RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 ad=4.56 as=4.56 pd=32.57 ps=32.57
XS3P G3 DP RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 ad=9.12 as=9.12 pd=64.57 ps=64.57
XD3P G3 DPB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 ad=9.12 as=9.12 pd=64.57 ps=64.57
XS4N G4 NG4 RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 ad=4.56 as=4.56 pd=32.57 ps=32.57
XS4P G4 DP RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 ad=9.12 as=9.12 pd=64.57 ps=64.57
XD4P G4 DPB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 ad=9.12 as=9.12 pd=64.57 ps=64.57
.ends modenet
