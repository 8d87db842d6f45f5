rect4 range: best mode from 0.05 mW upward, on a 2 dB grid
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/rect4_probes.ctl

.control
set num_threads=1
setplot const
let frequency = 13.56e6

* ALL-S on the whole grid. The hybrids from 0.5 mW: below it VOUT in a diode mode is
* under the half volt that the mode network needs to hold its gates. ALL-D is left out.
let grid = vector(10) * 0
let p = 0
while p < 10
  let grid[p] = 0.05e-3 * 10 ^ (p / 5)
  let p = p + 1
end
let task_power = vector(20) * 0
let task_dn = vector(20) * 0
let task_dp = vector(20) * 0
let task_amp = vector(20) * 0
let task_vout = vector(20) * 0
let k = 0
while k < 10
  let task_power[k] = grid[k]
  let k = k + 1
end
let task_amp[0] = 0.3
let task_vout[0] = 0.15
let k = 10
while k < 15
  let task_power[k] = grid[k - 5]
  let task_dp[k] = 1
  let task_power[k + 5] = grid[k - 5]
  let task_dn[k + 5] = 1
  let k = k + 1
end
let task_amp[10] = 0.9
let task_vout[10] = 0.55
let task_amp[15] = 0.95
let task_vout[15] = 0.55
.endc

.include $ROOT/benches/lib/steady.ctl

.control
* One line a point that reached a steady state, for benches/post/range.py
setplot const
let k = 0
while k < ntask
  let pick = task_index eq k
  if mean(res_ok * pick) > 0
    let mode_code = mean(task_dn * pick) * ntask * 2 + mean(task_dp * pick) * ntask
    let power_point = mean(task_power * pick) * ntask
    let pce_point = mean(res_pce * pick) * ntask * 100
    let vpeak_point = mean(res_vpeak * pick) * ntask
    echo "range point: mode $&mode_code power $&power_point pce $&pce_point vpeak $&vpeak_point"
  end
  let k = k + 1
end
echo "range_runs = $&steady_runs"
echo "range_sim_us = $&steady_sim_us"
.endc
.end
