decode.ctl test: a modenet at DC with VOUT held at vdd
%netlist
.param vdd=1.8
.param vscale=1 dn=0 dp=0 rfp=0 rfn=0 rgate=1e15 vg1=0 vg2=0 vg3=0 vg4=0

Xmn RFP RFN VOUT VSS DN DP G1 G2 G3 G4 modenet %instance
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
compose mode_dn values %mode_dn
compose mode_dp values %mode_dp
compose state_rfp values 1 0
compose state_rfn values 0 1
.endc

.include $ROOT/benches/lib/rail_points.ctl
%rail_points

.include $ROOT/benches/lib/decode.ctl

.control
setplot const
if decode_garbled = 0
  let draw_ua = draw_worst * 1e6
  echo "i_mode_ua = $&draw_ua"
  echo "decode_errors = $&decode_errors"
end
echo "deck finished"
.endc
.end
