steady.ctl test: one task on the rect4 fixture
%netlist
.include $ROOT/benches/lib/fixture.sp

.control
set num_threads=1
save v(vout) v(rfp) v(rfn) i(vsrc) i(vhold)
setplot const
let frequency = 13.56e6
let task_power = vector(1) + %power
let task_dn = task_power * 0
let task_dp = task_power * 0
let task_amp = task_power * 0 + %amplitude
let task_vout = task_power * 0 + %vout
let task_from = task_power * 0 - 1
%vpeak
%held

.include $ROOT/benches/lib/steady.ctl

setplot const
echo "res_ok = $&res_ok"
if res_ok > 0
  echo "res_pce = $&res_pce"
  echo "res_vout = $&res_vout"
  echo "res_amp = $&res_amp"
  echo "res_pin = $&res_pin"
  echo "res_vhold = $&res_vhold"
  echo "res_steps = $&res_steps"
  echo "res_vpeak = $&res_vpeak"
  echo "res_vpeak_at = $&res_vpeak_at"
end
echo "steady_runs = $&steady_runs"
echo "steady_sim_us = $&steady_sim_us"
echo "deck finished"
.endc
.end
