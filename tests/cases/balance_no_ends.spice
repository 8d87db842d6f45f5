* rect4 whose .subckt is never closed
.subckt rect4 RFP RFN VOUT VSS DN DP
RIN RFP RFN 500
IOUT VSS VOUT 1m
