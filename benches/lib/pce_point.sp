* ALL-S at 1 mW input at the frequency that the including deck sets
.include $ROOT/benches/lib/fixture.sp

.control
set num_threads=1
setplot const
let task_power = vector(1) * 0 + 1e-3
let task_dn = task_power * 0
let task_dp = task_power * 0
let task_amp = task_power * 0 + 1.05
let task_vout = task_power * 0
let task_from = task_power * 0 - 1

.include $ROOT/benches/lib/steady.ctl

setplot const
if res_ok > 0
  let pce_percent = res_pce * 100
  echo "pce_alls_1mw = $&pce_percent"
  echo "vout_alls_1mw = $&res_vout"
  echo "amp_alls_1mw = $&res_amp"
end
echo "pce_runs = $&steady_runs"
echo "pce_sim_us = $&steady_sim_us"
.endc
