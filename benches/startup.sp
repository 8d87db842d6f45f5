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
.endc

.include $ROOT/benches/lib/steady.ctl

.control
* Free fixture from 0 V until VOUT crosses 90 % of its steady value, or 150 us
setplot const
if res_ok > 0
  let v90 = 0.9 * res_vout
  let startup_limit = 150e-6
  alterparam amplitude = $&res_amp
  alterparam rhold = 1e12
  alterparam vstart = 0
  reset
  save v(vout)

  * ngspice stops with VOUT exactly at the level it was given, so we stop a little
  * past 90 % and keep the crossing strictly inside the run
  let v_stop = 1.001 * v90
  stop when v(vout) > $&v_stop
  tran $&tstep $&startup_limit 0 $&tstep
  set crossed_text = "0"
  if vecmax(v(vout)) > v90
    meas tran t90 when v(vout)=$&v90 cross=1
    let t90_us = t90 * 1e6
    set crossed_text = "1"
    set t90_text = "$&t90_us"
  end
  let tlast_us = vecmax(time) * 1e6
  set tlast_text = "$&tlast_us"
  setplot const
  let steady_sim_us = steady_sim_us + $tlast_text
  if $crossed_text > 0
    echo "t90_us = $t90_text"
    echo "vout_final = $&res_vout"
  else
    echo "startup: VOUT stayed under $&v90 V for 150 us"
  end
end
echo "startup_sim_us = $&steady_sim_us"
.endc
.end
