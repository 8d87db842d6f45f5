rect4 size: held steady states for the sizer at one corner
* ALL-S at 1 and 0.5 mW, NS-PD and ND-PS at 2 mW, each from the held steady state
* alone (the held-only mode of benches/lib/steady.ctl), and on request the start
* from 0 V at the 0.5 mW amplitude.
*
* A caller warm-starts each task with its amplitude and held VOUT, as this deck
* printed them last time (amp_<task>, vout_<task>), by giving the parameters
* guess_amp_<task> and guess_vout_<task> after these defaults; 0 takes the hand
* guess of benches/lib/modes.ctl. start = 1 adds the start from 0 V.
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/rect4_probes.ctl

.param start = 0
.param guess_amp_alls_1mw = 0 guess_vout_alls_1mw = 0
.param guess_amp_alls_0p5mw = 0 guess_vout_alls_0p5mw = 0
.param guess_amp_nspd_2mw = 0 guess_vout_nspd_2mw = 0
.param guess_amp_ndps_2mw = 0 guess_vout_ndps_2mw = 0

* The control block reads parameters as vectors of the const plot. Braces, since
* a parameter that is defined twice is not always known without them.
.csparam size_start = {start}
.csparam size_amp_0 = {guess_amp_alls_1mw}
.csparam size_vout_0 = {guess_vout_alls_1mw}
.csparam size_amp_1 = {guess_amp_alls_0p5mw}
.csparam size_vout_1 = {guess_vout_alls_0p5mw}
.csparam size_amp_2 = {guess_amp_nspd_2mw}
.csparam size_vout_2 = {guess_vout_nspd_2mw}
.csparam size_amp_3 = {guess_amp_ndps_2mw}
.csparam size_vout_3 = {guess_vout_ndps_2mw}

.control
set num_threads=1
setplot const
let frequency = 13.56e6
set steady_held_only

.include $ROOT/benches/lib/modes.ctl

* Tasks in the order they run: ALL-S at 1 mW, then at 0.5 mW from it, then the
* two hybrids from their hand guesses. Quoted, as in benches/sweep.sp.
set task_labels = ( "alls_1mw" "alls_0p5mw" "nspd_2mw" "ndps_2mw" )
let task_power = vector(4) * 0
let task_power[0] = 1e-3
let task_power[1] = 0.5e-3
let task_power[2] = 2e-3
let task_power[3] = 2e-3
let task_mode = vector(4) * 0
let task_mode[2] = 1
let task_mode[3] = 2
let task_from = vector(4) * 0 - 1
let task_from[1] = 0
let given_amp = vector(4)
let given_vout = vector(4)
let given_amp[0] = size_amp_0
let given_vout[0] = size_vout_0
let given_amp[1] = size_amp_1
let given_vout[1] = size_vout_1
let given_amp[2] = size_amp_2
let given_vout[2] = size_vout_2
let given_amp[3] = size_amp_3
let given_vout[3] = size_vout_3
let task_dn = vector(4) * 0
let task_dp = vector(4) * 0
let task_amp = vector(4) * 0
let task_vout = vector(4) * 0
let n = 0
while n lt 4
  let m = task_mode[n]
  let task_dn[n] = mode_dn[m]
  let task_dp[n] = mode_dp[m]
  let task_amp[n] = hand_amp[m] * exp(hand_amp_power[m] * ln(task_power[n] / 2e-3))
  let task_vout[n] = hand_vout[m] * exp(hand_vout_power[m] * ln(task_power[n] / 2e-3))
  if given_amp[n] gt 0
    let task_amp[n] = given_amp[n]
  end
  if given_vout[n] gt 0
    let task_vout[n] = given_vout[n]
  end
  let n = n + 1
end

.include $ROOT/benches/lib/steady.ctl

* Start from 0 V in ALL-S at the 0.5 mW amplitude, to 90 % of its held VOUT or 150 us
setplot const
if size_start gt 0
  let pick = task_index eq 1
  if mean(res_ok * pick) gt 0
    let start_amp = mean(res_amp * pick) * ncap
    let start_level = 0.9 * mean(res_vhold * pick) * ncap
    let start_limit = 150e-6

.include $ROOT/benches/lib/start.ctl

    if start_crossed gt 0
      echo "start_t90_us = $&start_t_us"
    else
      echo "start_stalled = 1"
    end
  else
    echo "size start: ALL-S has no steady state at 0.5 mW to start from"
  end
end

* Figures of each task that settled, and the amplitude and held VOUT that warm-start
* the next evaluation
setplot const
let n = 0
while n lt 4
  let pick = task_index eq n
  let item = n + 1
  set label = $task_labels[$&item]
  if mean(res_ok * pick) gt 0
    let pce_task = mean(res_pce * pick) * ncap * 100
    let vpeak_task = mean(res_vpeak * pick) * ncap
    let amp_task = mean(res_amp * pick) * ncap
    let vout_task = mean(res_vhold * pick) * ncap
    echo "pce_{$label} = $&pce_task"
    if n ge 2
      echo "vpeak_{$label} = $&vpeak_task"
    end
    echo "amp_{$label} = $&amp_task"
    echo "vout_{$label} = $&vout_task"
  else
    echo "failed_{$label} = 1"
  end
  let n = n + 1
end
echo "size_runs = $&steady_runs"
echo "size_sim_us = $&steady_sim_us"
.endc
.end
