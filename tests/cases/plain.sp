rect4 fixture from 0 V at one amplitude, run until two windows agree
%netlist
.include $ROOT/benches/lib/fixture.sp

.control
set num_threads=1
save v(vout) v(rfp) v(rfn) i(vsrc)
alterparam amplitude = %amplitude
alterparam rhold = 1e12
alterparam vstart = 0
reset

* Windows of 20 periods, the first check after 41 of them, at most 68 (100 us)
let period = 1 / 13.56e6
let tstep = period / 200
let window = 20 * period
let windows = 41
let max_windows = 68
let t_end = max_windows * window
let t_check = windows * window
stop when time > $&t_check
tran $&tstep $&t_end 0 $&tstep

* The transient pauses after each window, so we extend it without starting again
let settled = 0
while windows <= max_windows
  let t_last = windows * window
  let t_mid = t_last - window
  let t_first = t_mid - window
  meas tran vout_first avg v(vout) from=$&t_first to=$&t_mid
  meas tran vout_last avg v(vout) from=$&t_mid to=$&t_last
  if abs(vout_last - vout_first) < 0.001 * abs(vout_last)
    let settled = 1
    break
  end
  let windows = windows + 1
  if windows <= max_windows
    delete all
    if windows < max_windows
      let t_check = windows * window
      stop when time > $&t_check
    end
    resume
  end
end

if settled > 0
  let p_src = -v(rfp,rfn) * i(vsrc)
  meas tran p_in avg p_src from=$&t_mid to=$&t_last
  let plain_pce = vout_last * vout_last / 1e3 / p_in
  let plain_us = t_last * 1e6
  echo "plain_pce = $&plain_pce"
  echo "plain_vout = $&vout_last"
  echo "plain_us = $&plain_us"
else
  echo "plain: VOUT did not settle in $&max_windows windows"
end
echo "deck finished"
.endc
.end
