rect4 draw: mode network alone at DC with VOUT held at vdd
* For each mode and each pair of opposite levels on the RF pins, the gates float
* while we take the current drawn from VOUT and from the mode pins that are high.
* Then each gate in turn is held at the level of its mode-table node and stepped
* by 10 mV either side. The step's current into every other source gives the DC
* conductance of the gate to that node. A gate is decoded right when the path to
* its node is under r_on_max and every other path conducts less than a hundredth
* of it. At the points beyond the rails a gate is wrong when the current of the
* other paths moves it by more than 20 mV through its own path. decode_errors
* counts the gates that are wrong in any mode, RF state or point.
.param vscale=1 dn=0 dp=0 rfp=0 rfn=0 rgate=1e15 vg1=0 vg2=0 vg3=0 vg4=0

* KLU factors the extracted mode network about four times faster than Sparse,
* and this bench solves only DC points
.options klu

Xmn RFP RFN VOUT VSS DN DP G1 G2 G3 G4 modenet
VVSS VSS 0 0
VVOUT VOUT 0 {vdd * vscale}
VDN DN 0 {dn * vdd * vscale}
VDP DP 0 {dp * vdd * vscale}
VRFP RFP 0 {rfp * vdd}
VRFN RFN 0 {rfn * vdd}
VG1 T1 0 {vg1}
RG1 T1 G1 {rgate}
VG2 T2 0 {vg2}
RG2 T2 G2 {rgate}
VG3 T3 0 {vg3}
RG3 T3 G3 {rgate}
VG4 T4 0 {vg4}
RG4 T4 G4 {rgate}

.control
set num_threads=1
setplot const
let supply = @vvout[dc]

* Modes ALL-S, NS-PD, ND-PS, ALL-D and the two RF states
let mode_dn = vector(4) * 0
let mode_dp = vector(4) * 0
let mode_dn[2] = 1
let mode_dn[3] = 1
let mode_dp[1] = 1
let mode_dp[3] = 1
let state_rfp = vector(2) * 0
let state_rfn = vector(2) * 0
let state_rfp[0] = 1
let state_rfn[1] = 1
.endc

.include $ROOT/benches/lib/rail_points.ctl
.include $ROOT/benches/lib/decode.ctl

.control
setplot const
if decode_garbled = 0
  let draw_ua = draw_worst * 1e6
  echo "i_mode_ua = $&draw_ua"
  echo "decode_errors = $&decode_errors"
end
.endc
.end
