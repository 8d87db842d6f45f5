* rect4 with an instance of a subcircuit that the file does not define
.subckt rect4 RFP RFN VOUT VSS DN DP
XM1 RFP G1 VSS rect4_mn
RIN RFP RFN 500
.ends rect4
