* The mode network of rect4 as grosize generated it before the off devices were
* held over the RF swing (RF-enabled switch NMOS, clears on VSS), kept for comparison.

.subckt modenet RFP RFN VOUT VSS DN DP G1 G2 G3 G4
XE1 NG1 DN RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XC1 NG1 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XE2 NG2 DN RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XC2 NG2 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XE3 NG3 DP RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XC3 NG3 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XE4 NG4 DP RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2
XC4 NG4 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1
XIP DPB DP VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XIN DPB DP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XS1N G1 NG1 RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XS1P G1 DN RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=46
XD1N G1 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XD1P G1 NG2 VSS VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=2
XS2N G2 NG2 RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XS2P G2 DN RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=46
XD2N G2 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XD2P G2 NG1 VSS VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=2
XS3N G3 NG3 RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16
XS3P G3 DP RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32
XD3P G3 DPB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32
XS4N G4 NG4 RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16
XS4P G4 DP RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32
XD4P G4 DPB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32
.ends modenet
