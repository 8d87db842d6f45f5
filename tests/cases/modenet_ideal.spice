* modenet stand-in: ideal switches that follow the mode table
* on1 is the on resistance of G1 and leak1 a resistor from G1 to VOUT, which is never
* G1's node. rdn and rdp load the mode pins to VSS. above3 joins G3 to RFN while RFN
* is more than 0.35 V over VOUT, and below1 joins G1 to RFP while RFP is more than
* 0.35 V under VSS, as an off device does beyond the rails.

.subckt modenet RFP RFN VOUT VSS DN DP G1 G2 G3 G4 on=10k on1=10k leak1=1e15 rdn=1e15 rdp=1e15 above3=1e15 below1=1e15
R1L G1 A1L {on1}
S1L A1L RFN VSS DN low
R1H G1 A1H {on1}
S1H A1H VSS DN VSS high
RLEAK1 G1 VOUT {leak1}

R2L G2 A2L {on}
S2L A2L RFP VSS DN low
R2H G2 A2H {on}
S2H A2H VSS DN VSS high

R3L G3 A3L {on}
S3L A3L RFN VSS DP low
R3H G3 A3H {on}
S3H A3H VOUT DP VSS high

R4L G4 A4L {on}
S4L A4L RFP VSS DP low
R4H G4 A4H {on}
S4H A4H VOUT DP VSS high

R3X G3 A3X {above3}
S3X A3X RFN RFN VOUT beyond
R1X G1 A1X {below1}
S1X A1X RFP VSS RFP beyond

RDN DN VSS {rdn}
RDP DP VSS {rdp}

* Mode switches turn at 0.45 V, under the lowest VOUT of the points beyond the rails.
* A low switch has its control pins reversed, so it is on while its mode pin is low.
.model high sw vt=0.45 vh=0 ron=1m roff=1e15
.model low sw vt=-0.45 vh=0 ron=1m roff=1e15
.model beyond sw vt=0.35 vh=0 ron=1m roff=1e15
.ends modenet
