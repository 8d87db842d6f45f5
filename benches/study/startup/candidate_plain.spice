* Start-up study, candidate A: transmission gates selected by DN, DP and their
* inverses from VOUT, with nothing else. Sizes as the chosen network.
.subckt modenet_plain RFP RFN VOUT VSS DN DP G1 G2 G3 G4
XIPN DNB DN VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XINN DNB DN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XIPP DPB DP VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XINP DPB DP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XS1N G1 DNB RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XS1P G1 DN RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=23
XD1N G1 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XD1P G1 DNB VSS VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=2
XS2N G2 DNB RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XS2P G2 DN RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=23
XD2N G2 DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8
XD2P G2 DNB VSS VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=2
XS3N G3 DPB RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16
XS3P G3 DP RFN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32
XD3P G3 DPB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32
XS4N G4 DPB RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16
XS4P G4 DP RFP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32
XD4P G4 DPB VOUT VOUT sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32
.ends modenet_plain
