* rect4 stand-in: input power close to flat_power at any amplitude, 1 mA into VOUT

.subckt rect4 RFP RFN VOUT VSS DN DP
BIN RFP RFN I = {flat_power} * v(RFP,RFN) / (v(RFP,RFN) * v(RFP,RFN) + 1e-9)
IOUT VSS VOUT 1m

* DC reference for the floating RF side, it carries no current
RREF RFN VSS 1meg

* The initial solution of each run shows the source amplitude on PEAK
VPEAK PEAK VSS {amplitude}
.ends rect4
