* rect4 fixture: floating RF source, 1 kOhm parallel 10 nF, and a source that holds VOUT
* In the held state rhold is 1 mOhm and the source fixes VOUT at vstart. In the free
* state rhold is 1 TOhm and VOUT starts at vstart through .ic.
.param amplitude=1.0 frequency=13.56meg vstart=0 rhold=1e12 dn=0 dp=0

Vsrc RFP RFN sin(0 {amplitude} {frequency})
Xdut RFP RFN VOUT 0 DN DP rect4
EDN DN 0 VOUT 0 {dn}
EDP DP 0 VOUT 0 {dp}
RL VOUT 0 1k
CL VOUT 0 10n
Vhold HOLD 0 {vstart}
Rhold HOLD VOUT {rhold}
.ic v(VOUT)={vstart}
