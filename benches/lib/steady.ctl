* Held steady state and input-power search of the rect4 fixture
*
* For each task it finds the amplitude at which the fixture takes the task's input
* power. At each amplitude a secant search on the mean current of the source that
* holds VOUT finds the held steady state, in runs of four periods. Near the target
* power the free fixture starts from that VOUT and is accepted when two successive
* 20-period windows agree on mean VOUT within 0.1 %. Inputs and results are vectors
* of the const plot, one element a task. A task that fails keeps res_ok at 0 and
* its figures at 0, so that the bench prints nothing for it.
.control
setplot const

* Inputs, set by the bench before this file
*   frequency                          RF frequency, Hz
*   task_power                         target input power, W
*   task_dn task_dp                    mode pins, 0 or 1
*   task_amp task_vout                 first guesses, V, or 0 for our own
*   vpeak_save vpeak_pairs             variables, optional: nets to save and terminal
*                                      pairs whose peak gives res_vpeak, and the place
*                                      in vpeak_pairs of that pair, from 1, in res_vpeak_at
let ntask = length(task_power)
let task_index = vector(ntask)
let res_ok = task_power * 0
let res_pce = task_power * 0
let res_vout = task_power * 0
let res_amp = task_power * 0
let res_pin = task_power * 0
let res_vhold = task_power * 0
let res_steps = task_power * 0
let res_vpeak = task_power * 0
let res_vpeak_at = task_power * 0
let steady_runs = 0
let mode_slope = 0.5
let mode_vout_slope = 0.75
let steady_sim_us = 0

* Search limits, by count
let max_held = 12
let max_steps = 8
let max_extensions = 3
let power_tolerance = 0.005
let settle_tolerance = 0.001
let held_tolerance = 1e-4
let held_current_tolerance = 1e-3

let period = 1 / frequency
let tstep = period / 200
let held_periods = 4
let window_periods = 20
let rload = @rl[resistance]

* A reset drops the save list, so each run below saves its own vectors again
alterparam frequency = $&frequency

let k = 0
while k < ntask
  setplot const

  * Elements are picked by mask, because ngspice cannot index a vector of length 1
  let pick = task_index eq k
  let ptarget = mean(task_power * pick) * ntask
  let dn_now = mean(task_dn * pick) * ntask
  let dp_now = mean(task_dp * pick) * ntask
  alterparam dn = $&dn_now
  alterparam dp = $&dp_now

  * First amplitude and VOUT: the task's, or the last task's when it was of the
  * same mode, moved along the slopes that it found, or 1 V and 0.75 of it
  let amp = mean(task_amp * pick) * ntask
  let vguess = mean(task_vout * pick) * ntask
  let slope_start = 0.5
  let same_mode = 0
  if k > 0
    let pick_previous = task_index eq (k - 1)
    let same_dn = mean(task_dn * pick_previous) * ntask eq dn_now
    let same_dp = mean(task_dp * pick_previous) * ntask eq dp_now
    if (mean(res_ok * pick_previous) > 0) & same_dn & same_dp
      let same_mode = 1
    end
  end
  if same_mode > 0
    let slope_start = mode_slope
    if amp <= 0
      let amp_previous = mean(res_amp * pick_previous) * ntask
      let power_previous = mean(task_power * pick_previous) * ntask
      let amp = amp_previous * exp(slope_start * ln(ptarget / power_previous))
      if vguess <= 0
        let vguess = mean(res_vhold * pick_previous) * ntask + (amp - amp_previous) * mode_vout_slope
      end
    end
  end
  if amp <= 0
    let amp = 1.0
  end
  if vguess <= 0
    let vguess = 0.75 * amp
  end
  let vout_slope = vguess / amp

  * Amplitude secant on log amplitude against log input power
  let log_amp_last = 0
  let log_p_last = 0
  let have_last = 0
  let step = 0
  let free_ratio = 1
  let done = 0
  let failed = 0
  while step < max_steps
    setplot const
    let step = step + 1

    * Held secant on the mean held current
    alterparam amplitude = $&amp
    alterparam rhold = 1m
    let v_last = 0
    let f_last = 0
    let vtry = vguess
    let held = 0
    let have_below = 0
    let have_above = 0
    let v_below = 0
    let v_above = 0
    let f_below = 0
    let f_above = 0
    let last_side = 0
    let converged = 0
    let p_held = 0
    while held < max_held
      setplot const
      let held = held + 1
      alterparam vstart = $&vtry

      * A held run is periodic after a few cycles in ALL-S, but in a diode mode the
      * RF common mode can take many more, so a run whose last two periods disagree
      * is made again twice as long, up to twice. The last run steers the search
      * even when it still disagrees, since only the free run below gives a figure.
      let held_length = held_periods
      while held_length <= 4 * held_periods
        setplot const
        reset
        save v(vout) v(rfp) v(rfn) i(vsrc) i(vhold)
        let tstop = held_length * period
        tran $&tstep $&tstop 0 $&tstep
        set run_plot = $curplot
        let t_from = (held_length - 2) * period
        let t_mid = (held_length - 1) * period
        let t_to = held_length * period
        let p_src = -v(rfp,rfn) * i(vsrc)

        * Means from the running integrals; meas avg reads a window's edges off the
        * time grid and was 0.07 % high over two periods of a plain resistor
        let held_charge = integ(i(vhold))
        let held_energy = integ(p_src)
        meas tran charge_from find held_charge at=$&t_from
        meas tran charge_mid find held_charge at=$&t_mid
        meas tran energy_from find held_energy at=$&t_from
        let last = length(time) - 1
        let held_current = (held_charge[last] - charge_from) / (t_to - t_from)
        let held_power = (held_energy[last] - energy_from) / (t_to - t_from)
        let period_change = abs((held_charge[last] - charge_mid) - (charge_mid - charge_from)) / period
        set held_current_text = "$&held_current"
        set held_power_text = "$&held_power"
        set period_change_text = "$&period_change"
        setplot const
        destroy $run_plot
        let steady_runs = steady_runs + 1
        let steady_sim_us = steady_sim_us + tstop * 1e6
        if $period_change_text < held_current_tolerance * vtry / rload
          break
        end
        let held_length = 2 * held_length
      end

      * The source delivers -i(vhold) into VOUT; zero is the steady state
      let f_try = -$held_current_text
      let p_held = $held_power_text
      * Done when the held current is small, since a held run carries some noise
      * near the steady state
      if abs(f_try) < held_current_tolerance * vtry / rload
        let converged = 1
        break
      end

      * The held current rises with VOUT, so each run narrows a bracket of the
      * steady state. Inside a bracket the next VOUT is the false position between
      * its ends, with the end that stays twice in a row weighted down by half.
      if f_try < 0
        if (have_below = 0) | (vtry > v_below)
          let v_below = vtry
          let f_below = f_try
          let have_below = 1
          if last_side < 0
            let f_above = f_above / 2
          end
          let last_side = -1
        end
      else
        if (have_above = 0) | (vtry < v_above)
          let v_above = vtry
          let f_above = f_try
          let have_above = 1
          if last_side > 0
            let f_below = f_below / 2
          end
          let last_side = 1
        end
      end
      if (have_below > 0) & (have_above > 0)
        if v_above - v_below < held_tolerance
          let converged = 1
          let vtry = (v_below + v_above) / 2
          break
        end
        let v_next = v_below - f_below * (v_above - v_below) / (f_above - f_below)
      else
        * No bracket yet: a secant step, or a tenth of VOUT towards the steady state
        let v_next = vtry * (1 - 0.1 * f_try / abs(f_try))
        if held > 1
          if f_try ne f_last
            let v_next = vtry - f_try * (vtry - v_last) / (f_try - f_last)
          end
        end
        let step_limit = 0.5 * vtry
        if abs(v_next - vtry) > step_limit
          let v_next = vtry + step_limit * (v_next - vtry) / abs(v_next - vtry)
        end
      end
      let v_last = vtry
      let f_last = f_try
      let vtry = v_next
    end
    if converged = 0
      let failed = 1
      break
    end
    let vguess = vtry
    echo "steady: task $&k step $&step amplitude $&amp held VOUT $&vtry power $&p_held after $&held runs"

    * Free fixture from the held VOUT, once the held power is close enough. The
    * held power reads a little off the free one in the diode modes (0.3 to 0.8 %
    * at tt_27), so after the first free run we scale it by the ratio found there.
    let p_point = p_held * free_ratio
    if abs(p_point / ptarget - 1) < power_tolerance
      alterparam rhold = 1e12
      alterparam vstart = $&vtry
      reset
      save v(vout) v(rfp) v(rfn) i(vsrc) i(vhold)
      if $?vpeak_save
        save $vpeak_save
      end
      let extension = 0
      let settled = 0
      while extension <= max_extensions
        setplot const
        let windows = 2 + extension
        let tstop = windows * window_periods * period
        tran $&tstep $&tstop 0 $&tstep
        set run_plot = $curplot
        let t_mid = tstop - window_periods * period
        let t_first = t_mid - window_periods * period
        let p_src = -v(rfp,rfn) * i(vsrc)
        let vout_integral = integ(v(vout))
        let energy = integ(p_src)
        meas tran integral_first find vout_integral at=$&t_first
        meas tran integral_mid find vout_integral at=$&t_mid
        meas tran energy_mid find energy at=$&t_mid
        let last = length(time) - 1
        let window_length = tstop - t_mid
        let window_first = (integral_mid - integral_first) / window_length
        let window_last = (vout_integral[last] - integral_mid) / window_length
        let window_power = (energy[last] - energy_mid) / window_length
        set first_text = "$&window_first"
        set last_text = "$&window_last"
        set power_text = "$&window_power"

        * Peak device voltage over the last window, where a bench gives the probe pairs
        set vpeak_text = "0"
        set vpeak_at_text = "0"
        if $?vpeak_pairs
          let in_window = time ge t_mid
          let vpeak_run = 0
          let vpeak_place = 0
          let pair_place = 0
          foreach pair $vpeak_pairs
            let pair_place = pair_place + 1
            let across = vecmax(abs($pair) * in_window)
            if across > vpeak_run
              let vpeak_run = across
              let vpeak_place = pair_place
            end
          end
          set vpeak_text = "$&vpeak_run"
          set vpeak_at_text = "$&vpeak_place"
        end
        setplot const
        destroy $run_plot
        let steady_runs = steady_runs + 1
        let steady_sim_us = steady_sim_us + tstop * 1e6
        let vout_first = $first_text
        let vout_last = $last_text
        let p_free = $power_text
        let vpeak_free = $vpeak_text
        let vpeak_at_free = $vpeak_at_text
        echo "steady: task $&k free run of $&windows windows, VOUT $&vout_first then $&vout_last, power $&p_free"
        if abs(vout_last - vout_first) < settle_tolerance * abs(vout_last)
          let settled = 1
          break
        end
        let extension = extension + 1
      end
      if settled = 0
        echo "steady: task $&k did not settle in $&max_extensions extensions"
        let failed = 1
        break
      end
      let p_point = p_free
      let free_ratio = p_free / p_held
      if abs(p_free / ptarget - 1) < power_tolerance
        let res_ok = res_ok + pick
        let res_pin = res_pin + pick * p_free
        let res_vout = res_vout + pick * vout_last
        let res_pce = res_pce + pick * vout_last * vout_last / rload / p_free
        let res_amp = res_amp + pick * amp
        let res_vhold = res_vhold + pick * vtry
        let res_steps = res_steps + pick * step
        let res_vpeak = res_vpeak + pick * vpeak_free
        let res_vpeak_at = res_vpeak_at + pick * vpeak_at_free
        let mode_slope = slope_start
        if have_last > 0
          if abs(ln(p_free) - log_p_last) > 1e-6
            let mode_slope = (ln(amp) - log_amp_last) / (ln(p_free) - log_p_last)
          end
          if abs(amp - amp_last) > 1e-6
            let vout_slope = (vtry - vhold_last) / (amp - amp_last)
          end
        end
        if mode_slope < 0.05
          let mode_slope = 0.05
        end
        if mode_slope > 1
          let mode_slope = 1
        end
        let mode_vout_slope = vout_slope
        let done = 1
        break
      end
    end

    * Next amplitude: slope 0.5 until two points exist, then the secant's, held
    * between 0.05 and 1 and to a factor of 2 a step, so that a flat or noisy power
    * cannot send the amplitude off. A diode mode near its threshold has P_IN
    * rising as the seventh power of the amplitude, a slope of about 0.14.
    let log_amp = ln(amp)
    let log_p = ln(p_point)
    let slope = slope_start
    if have_last > 0
      if abs(log_p - log_p_last) > 1e-6
        let slope = (log_amp - log_amp_last) / (log_p - log_p_last)
      end
      if abs(amp - amp_last) > 1e-6
        let vout_slope = (vtry - vhold_last) / (amp - amp_last)
      end
    end
    if slope < 0.05
      let slope = 0.05
    end
    if slope > 1
      let slope = 1
    end
    let log_amp_last = log_amp
    let log_p_last = log_p
    let amp_last = amp
    let vhold_last = vtry
    let have_last = 1
    let log_step = slope * (ln(ptarget) - log_p)
    if abs(log_step) > ln(2)
      let log_step = ln(2) * log_step / abs(log_step)
    end
    let next_amp = exp(log_amp + log_step)
    let vguess = vtry + (next_amp - amp) * vout_slope
    let amp = next_amp
  end
  if done = 0
    echo "steady: task $&k found no steady state at the target power in $&step steps"
  end
  let k = k + 1
end
setplot const
.endc
