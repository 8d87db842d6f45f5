steady.ctl test: the bench defines no task_power
.include $ROOT/tests/cases/rect4_resistive.spice
.include $ROOT/benches/lib/fixture.sp

.control
set num_threads=1
save v(vout) v(rfp) v(rfn) i(vsrc) i(vhold)
setplot const
let frequency = 13.56e6
let task_dn = vector(1) * 0
let task_dp = task_dn
let task_amp = task_dn
let task_vout = task_dn
let task_from = task_dn - 1

.include $ROOT/benches/lib/steady.ctl

setplot const
if res_ok > 0
  echo "res_pce = $&res_pce"
  echo "res_vout = $&res_vout"
  echo "res_pin = $&res_pin"
end
echo "deck finished"
.endc
.end
