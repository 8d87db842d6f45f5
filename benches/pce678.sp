rect4 pce678: ALL-S at 1 mW input, 6.78 MHz
.control
setplot const
let frequency = 6.78e6
.endc
.include $ROOT/benches/lib/pce_point.sp
.end
