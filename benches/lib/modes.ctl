* Modes of rect4 and the hand guess of each, control lines for a bench's .control block
*
* The hand guess is the amplitude and VOUT at 2 mW with the powers of the input power
* that they follow, from the tt_27 steady states. ALL-D at 2 mW needs the larger
* amplitude, because 1.6 V found no steady state there.
setplot const
set mode_names = ( alls nspd ndps alld )
let mode_dn = vector(4) * 0
let mode_dp = vector(4) * 0
let mode_dn[2] = 1
let mode_dn[3] = 1
let mode_dp[1] = 1
let mode_dp[3] = 1
let hand_amp = vector(4)
let hand_vout = vector(4)
let hand_amp_power = vector(4)
let hand_vout_power = vector(4)
let hand_amp[0] = 1.30
let hand_vout[0] = 1.00
let hand_amp_power[0] = 0.32
let hand_vout_power[0] = 0.38
let hand_amp[1] = 1.9
let hand_vout[1] = 1.1
let hand_amp_power[1] = 0.49
let hand_vout_power[1] = 0.50
let hand_amp[2] = 1.9
let hand_vout[2] = 1.1
let hand_amp_power[2] = 0.36
let hand_vout_power[2] = 0.63
let hand_amp[3] = 2.2
let hand_vout[3] = 0.9
let hand_amp_power[3] = 0.42
let hand_vout_power[3] = 0.40
