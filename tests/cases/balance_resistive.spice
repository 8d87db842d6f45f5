* rect4 stand-in for the balance bench: 500 Ohm across the RF pins in two levels of
* subcircuits, 1 pF beside them, and 1 mA into VOUT

.subckt balance_half A B
R1 A MID 125
R2 MID B 125
.ends balance_half

.subckt rect4 RFP RFN VOUT VSS DN DP
XA RFP MID balance_half
XB MID RFN balance_half
CIN RFP RFN 1p
IOUT VSS VOUT 1m

* DC reference for the floating RF side, it carries no current
RREF RFN VSS 1meg
.ends rect4
