* rect4 stand-in: VOUT forced along 1 V + ramp_slope * time, 500 Ohm across the RF pins

.subckt rect4 RFP RFN VOUT VSS DN DP
RIN RFP RFN 500
BRAMP RAMP VSS V = 1 + {ramp_slope} * time
RFORCE RAMP VOUT 1

* DC reference for the floating RF side, it carries no current
RREF RFN VSS 1meg
.ends rect4
