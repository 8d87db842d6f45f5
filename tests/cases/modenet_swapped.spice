* modenet with the select sense of G1 swapped, copied from cells/modenet.spice
* XS1N and XS1P take the gate nets of XD1N and XD1P, and XD1N and XD1P take theirs.

.subckt modenet RFP RFN VOUT VSS DN DP G1 G2 G3 G4
XHP1 VHP RFP VOUT VHP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XHP2 VHP VOUT RFP VHP sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 ad=6.84 as=6.84 pd=48.57 ps=48.57
XKHP VHP VSS VOUT VHP sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XLP1 VLP RFP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XLP2 VLP VSS RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XKLP VLP VOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XHN1 VHN RFN VOUT VHN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XHN2 VHN VOUT RFN VHN sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 ad=6.84 as=6.84 pd=48.57 ps=48.57
XKHN VHN VSS VOUT VHN sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XLN1 VLN RFN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XLN2 VLN VSS RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XKLN VLN VOUT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XINP DNB DN VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XINN DNB DN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XIP DPB DP VOUT VOUT sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 ad=0.2394 as=0.2394 pd=2.25 ps=2.25
XIN DPB DP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XUA1 DNHN DNHNB VHN VHN sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XUB1 DNHNB DNHN VHN VHN sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCB1 DNHNB DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XCA1 DNHN DNB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XZ1 DNHN VSS DN VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=16 ad=4.56 as=4.56 pd=32.57 ps=32.57
XUA2 DNHP DNHPB VHP VHP sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XUB2 DNHPB DNHP VHP VHP sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCB2 DNHPB DN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XCA2 DNHP DNB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XZ2 DNHP VSS DN VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=16 ad=4.56 as=4.56 pd=32.57 ps=32.57
XUA3 DPHN DPHNB VHN VHN sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XUB3 DPHNB DPHN VHN VHN sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCB3 DPHNB DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XCA3 DPHN DPB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XZ3 DPHN VSS DP VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=16 ad=4.56 as=4.56 pd=32.57 ps=32.57
XUA4 DPHP DPHPB VHP VHP sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XUB4 DPHPB DPHP VHP VHP sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XCB4 DPHPB DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XCA4 DPHP DPB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XZ4 DPHP VSS DP VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=16 ad=4.56 as=4.56 pd=32.57 ps=32.57
XE1 NG1 DN G2 VHP sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC1 NG1 NC1 VLN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNU1 NC1 VSS DN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XND1 NC1 NG1 VLN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XE2 NG2 DN G1 VHN sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XC2 NG2 NC2 VLP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNU2 NC2 VSS DN VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XND2 NC2 NG2 VLP VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XE3A QE3 DPHP RFP VHP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XE3B NG3 DP QE3 VHP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XQ3 QE3 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XC3 NG3 NC3 VLN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNU3 NC3 VSS DP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XND3 NC3 NG3 VLN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XE4A QE4 DPHN RFN VHN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XE4B NG4 DP QE4 VHN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 ad=1.14 as=1.14 pd=8.57 ps=8.57
XQ4 QE4 DP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XC4 NG4 NC4 VLP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XNU4 NC4 VSS DP VOUT sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XND4 NC4 NG4 VLP VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=0.42 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XS1N G1 NC1 RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XS1P G1 DNHNB RFN VHN sky130_fd_pr__pfet_01v8_lvt L=0.35 W=46 ad=13.11 as=13.11 pd=92.57 ps=92.57
XD1N G1 NG1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XD1P G1 DNHN VSS VHN sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XS2N G2 NG2 RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XS2P G2 DNHP RFP VHP sky130_fd_pr__pfet_01v8_lvt L=0.35 W=46 ad=13.11 as=13.11 pd=92.57 ps=92.57
XD2N G2 NC2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.28 as=2.28 pd=16.57 ps=16.57
XD2P G2 DNHPB VSS VHP sky130_fd_pr__pfet_01v8 L=0.15 W=2 ad=0.57 as=0.57 pd=4.57 ps=4.57
XS3N G3 NG3 RFN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 ad=4.56 as=4.56 pd=32.57 ps=32.57
XS3P G3 DPHN RFN VHN sky130_fd_pr__pfet_01v8_lvt L=0.5 W=44 ad=12.54 as=12.54 pd=88.57 ps=88.57
XD3P G3 DPHNB VOUT VHN sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 ad=9.12 as=9.12 pd=64.57 ps=64.57
XS4N G4 NG4 RFP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 ad=4.56 as=4.56 pd=32.57 ps=32.57
XS4P G4 DPHP RFP VHP sky130_fd_pr__pfet_01v8_lvt L=0.5 W=44 ad=12.54 as=12.54 pd=88.57 ps=88.57
XD4P G4 DPHPB VOUT VHP sky130_fd_pr__pfet_01v8_lvt L=0.5 W=32 ad=9.12 as=9.12 pd=64.57 ps=64.57
.ends modenet
