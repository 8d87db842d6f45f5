rect4 startup: VOUT from 0 V at the 1 mW amplitude in ALL-S
.include $ROOT/benches/lib/fixture.sp

.control
set num_threads=1
setplot const
let frequency = 13.56e6
let task_power = vector(1) + 1e-3
let task_dn = task_power * 0
let task_dp = task_power * 0
let task_amp = task_power * 0 + 1.05
let task_vout = task_power * 0
let task_from = task_power * 0 - 1

.include $ROOT/benches/lib/steady.ctl

* Free fixture from 0 V until VOUT crosses 90 % of its steady value, or 150 us
setplot const
if res_ok > 0
  let start_amp = res_amp
  let start_level = 0.9 * res_vout
  let start_limit = 150e-6

.include $ROOT/benches/lib/start.ctl

  if start_crossed > 0
    echo "t90_us = $&start_t_us"
    echo "vout_final = $&res_vout"
  else
    echo "startup: VOUT stayed under $&start_level V for 150 us"
  end
end
echo "startup_sim_us = $&steady_sim_us"
.endc
.end
