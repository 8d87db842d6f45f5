* rect4 stand-in: 500 Ohm across the RF pins and 1 mA into VOUT

.subckt rect4 RFP RFN VOUT VSS DN DP
RIN RFP RFN 500
IOUT VSS VOUT 1m

* DC reference for the floating RF side, it carries no current
RREF RFN VSS 1meg
.ends rect4
