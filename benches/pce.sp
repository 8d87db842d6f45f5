rect4 pce: ALL-S at 1 mW input, 13.56 MHz
.control
setplot const
let frequency = 13.56e6
.endc
.include $ROOT/benches/lib/pce_point.sp
.end
