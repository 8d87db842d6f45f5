* Held steady state and input-power search of the rect4 fixture
*
* For each task it finds the amplitude at which the free fixture takes the task's
* input power. Held runs of four periods fix VOUT with a DC source and give the mean
* current of that source and the input power. A Newton step on the two, with slopes
* carried over from the neighbouring point, moves the held VOUT and the amplitude
* together. Once the held state is within reach of the target, the free fixture
* starts from it and is accepted when two successive 20-period windows agree on mean
* VOUT within 0.1 % and its input power is within 0.5 % of the target.
*
* A bench that does `set steady_held_only` before the first include gets the held
* steady state alone, for the sizer: no free run, and a task is accepted once its
* held state has converged and its held power lies within 2 % of the target. Its
* VOUT is the held estimate, its input power the held power carried to that VOUT,
* and its peak device voltage comes from the last period of that held run. A held
* run within the current tolerance is accepted before any slope is known, and a
* task has 12 held runs in all.
*
* This file holds control lines only, so that a bench includes it inside its own
* .control block, as often as it adds tasks. Each include runs the tasks that no
* earlier include has run. A failed task keeps res_ok at 0 and its figures at 0.
* Its working vectors share the const plot with the bench's own, so a bench that
* includes it inside a loop keeps its names clear of those used here.
setplot const

* Inputs, vectors of the const plot with one element a task, set by the bench
*   frequency                          RF frequency, Hz
*   task_power                         target input power, W; tasks fill the vector
*                                      from the start and 0 marks unused elements
*   task_dn task_dp                    mode pins, 0 or 1
*   task_amp task_vout                 hand guess, V, 0 for our own, or -1 for
*                                      none, so that the task runs only from its
*                                      neighbour
*   task_from                          earlier task to start from, or -1
*   vpeak_save vpeak_pairs             variables, optional: nets to save and terminal
*                                      pairs whose peak gives res_vpeak, and the place
*                                      in vpeak_pairs of that pair, from 1, in res_vpeak_at
if $?steady_begun
  let ntask = floor(mean(task_power gt 0) * ncap + 0.5)
else
  set steady_begun
  let ncap = length(task_power)
  let ntask = floor(mean(task_power gt 0) * ncap + 0.5)
  let task_index = vector(ncap)
  let res_ok = task_power * 0
  let res_pce = task_power * 0
  let res_vout = task_power * 0
  let res_amp = task_power * 0
  let res_pin = task_power * 0
  let res_vhold = task_power * 0
  let res_steps = task_power * 0
  let res_vpeak = task_power * 0
  let res_vpeak_at = task_power * 0

  * What a later task starts from: slopes of log amplitude over log power and of
  * held VOUT over log amplitude, slopes of held current, of the log of the block's
  * current and of log power over VOUT at one amplitude, and the ratio of free to
  * held power
  let res_amp_slope = task_power * 0
  let res_vout_slope = task_power * 0
  let res_gain = task_power * 0
  let res_current_slope = task_power * 0
  let res_power_slope = task_power * 0
  let res_ratio = task_power * 0

  let steady_runs = 0
  let steady_sim_us = 0
  let steady_next = 0

  * Search limits, by count
  let max_attempts = 2
  let max_held = 20
  let max_steps = 8
  let max_extensions = 3
  let power_tolerance = 0.005
  let settle_tolerance = 0.001
  let held_tolerance = 1e-4
  let held_current_tolerance = 1e-3

  * The held-only mode counts its held runs over both attempts of a task, and takes a
  * held power within its own tolerance
  let held_only_mode = 0
  let accept_tolerance = power_tolerance
  if $?steady_held_only
    let held_only_mode = 1
    let max_held = 12
    let accept_tolerance = 0.02
  end

  * A Newton correction of the held VOUT under 0.1 % of VOUT is taken without
  * another held run once the slope of the held current is known. In a diode mode
  * at a cold corner the held power falls by up to 60 % for 1 % more VOUT, so the
  * power that goes with a correction counts as uncertain by a quarter of that
  * change once the slopes are measured at this point, and by all of it while they
  * come from the neighbour. The amplitude moves only from a held state whose
  * power is that certain within 0.25 %.
  let free_reach = 1e-3
  let step_reach = 1e-2
  let measured_doubt = 0.25
  let step_doubt = 2.5e-3

  * Under half of the target power, with the block giving under a tenth of the
  * load current after three held runs at one amplitude, the amplitude is below
  * the threshold and there is no steady VOUT to converge on, so the amplitude
  * moves at once, by a quarter at most. A diode mode held a few per cent too high
  * gives as little, so one or two such runs are not enough.
  let far_error = ln(2)
  let far_step = ln(1.25)

  * The first amplitude step from a hand guess, taken before any slope is
  * measured, moves the amplitude by 2 % at most
  let first_step = ln(1.02)

  let period = 1 / frequency
  let tstep = period / 200
  let held_periods = 4
  let window_periods = 20
  let rload = @rl[resistance]

  * Start of a task without a neighbour
  let first_amp = 1.0
  let first_vout_ratio = 0.75
  let first_gain = 3 / rload
  let first_current_slope = -2
  let first_amp_slope = 0.5

  * A reset drops the save list, so each run below saves its own vectors again
  alterparam frequency = $&frequency
end

let chain_power = vector(2)
let chain_amp = vector(2)
let chain_vout = vector(2)

let k = steady_next
while k lt ntask
  setplot const

  * Elements are picked by mask, because ngspice cannot index a vector of length 1.
  * A mean times the length is not always a whole number, so counts are rounded.
  let pick = task_index eq k
  let ptarget = mean(task_power * pick) * ncap
  let dn_now = floor(mean(task_dn * pick) * ncap + 0.5)
  let dp_now = floor(mean(task_dp * pick) * ncap + 0.5)
  let guess_amp = mean(task_amp * pick) * ncap
  let guess_vout = mean(task_vout * pick) * ncap
  alterparam dn = $&dn_now
  alterparam dp = $&dp_now

  * The nearest two settled tasks along the line of neighbours, passing over
  * those that did not settle, four links at most
  let chain = 0
  let links = 0
  let link = floor(mean(task_from * pick) * ncap + 0.5)
  while (chain lt 2) & (links lt 4) & (link ge 0) & (link lt k)
    let pick_link = task_index eq link
    let links = links + 1
    if mean(res_ok * pick_link) gt 0
      let chain_power[chain] = ln(mean(res_pin * pick_link) * ncap)
      let chain_amp[chain] = ln(mean(res_amp * pick_link) * ncap)
      let chain_vout[chain] = mean(res_vhold * pick_link) * ncap
      if chain = 0
        let pick_near = pick_link
      end
      let chain = chain + 1
    end
    let link = floor(mean(task_from * pick_link) * ncap + 0.5)
  end
  let attempts = 1
  if chain gt 0
    let attempts = max_attempts
  end
  if guess_amp lt 0
    let attempts = chain gt 0
  end

  let task_held = 0
  let task_free = 0
  let task_us = 0
  let done = 0
  let attempt = 0
  while (attempt lt attempts) & (done = 0)
    setplot const
    let attempt = attempt + 1

    * Warm start: along the chord of the two neighbours, or by the ratio of the
    * hand guesses here and at the one neighbour, or along the slopes that it found.
    * After a miss, or with no neighbour, the hand guess.
    let cold = (attempt gt 1) | (chain = 0)
    if cold = 0
      let log_target = ln(ptarget)
      let amp_slope = mean(res_amp_slope * pick_near) * ncap
      let vout_slope = mean(res_vout_slope * pick_near) * ncap
      let gain = mean(res_gain * pick_near) * ncap
      let current_slope = mean(res_current_slope * pick_near) * ncap
      let power_slope = mean(res_power_slope * pick_near) * ncap
      let ratio = mean(res_ratio * pick_near) * ncap
      let gain_known = 1
      let doubt_weight = 1
      let log_amp = chain_amp[0] + amp_slope * (log_target - chain_power[0])
      let vtry = chain_vout[0] + vout_slope * (log_amp - chain_amp[0])
      let guess_amp_near = mean(task_amp * pick_near) * ncap
      let guess_vout_near = mean(task_vout * pick_near) * ncap
      if (guess_amp gt 0) & (guess_vout gt 0) & (guess_amp_near gt 0) & (guess_vout_near gt 0)
        let log_amp = chain_amp[0] + ln(guess_amp / guess_amp_near)
        if abs(guess_amp - guess_amp_near) gt 1e-6
          let vtry = chain_vout[0] + (guess_vout - guess_vout_near) / (guess_amp - guess_amp_near) * (exp(log_amp) - exp(chain_amp[0]))
        end
      end

      * VOUT follows the amplitude along a nearly straight line, much straighter
      * than it follows the log of the power
      if chain gt 1
        let chord = chain_power[0] - chain_power[1]
        let amp_chord = exp(chain_amp[0]) - exp(chain_amp[1])
        if (abs(chord) gt 1e-6) & (abs(amp_chord) gt 1e-6)
          let log_amp = chain_amp[0] + (chain_amp[0] - chain_amp[1]) * (log_target - chain_power[0]) / chord
          let vtry = chain_vout[0] + (chain_vout[0] - chain_vout[1]) * (exp(log_amp) - exp(chain_amp[0])) / amp_chord
        end
      end

      * The slopes of the steady curve along the same line, where it spans enough
      if abs(log_target - chain_power[0]) gt 5e-3
        let amp_slope = (log_amp - chain_amp[0]) / (log_target - chain_power[0])
      end
      if abs(log_amp - chain_amp[0]) gt 5e-3
        let vout_slope = (vtry - chain_vout[0]) / (log_amp - chain_amp[0])
      end
      if amp_slope lt 0.05
        let amp_slope = 0.05
      end
      if amp_slope gt 1
        let amp_slope = 1
      end
      * A steep stretch of the curve can send the line through zero
      if vtry lt 0.25 * chain_vout[0]
        let vtry = 0.25 * chain_vout[0]
      end
      let amp = exp(log_amp)
      echo "steady: task $&k starts from its neighbour at amplitude $&amp, VOUT $&vtry"
    else
      let amp = first_amp
      if guess_amp gt 0
        let amp = guess_amp
      end
      let vtry = first_vout_ratio * amp
      if guess_vout gt 0
        let vtry = guess_vout
      end
      let amp_slope = first_amp_slope
      let vout_slope = vtry
      let gain = first_gain
      let current_slope = first_current_slope / vtry
      let power_slope = 0
      let ratio = 1
      let gain_known = 0
      let doubt_weight = 1
      echo "steady: task $&k starts from the hand guess at amplitude $&amp, VOUT $&vtry"
    end

    if held_only_mode
      let ratio = 1
    end
    let step = 1
    let held = 0
    let free_runs = 0
    let failed = 0
    let same_amp = 0
    let have_below = 0
    let have_above = 0
    let v_below = 0
    let v_above = 0
    let f_below = 0
    let f_above = 0
    let have_previous = 0
    alterparam amplitude = $&amp
    while (done = 0) & (failed = 0)
      setplot const
      let held_count = held
      if held_only_mode
        let held_count = task_held
      end
      if held_count ge max_held
        echo "steady: task $&k found no held steady state in $&max_held runs"
        let failed = 1
        break
      end
      let held = held + 1

      * Held run. A held run is periodic after a few cycles in ALL-S, but in a diode
      * mode the RF common mode can take many more, so a run whose last two periods
      * disagree goes on to twice its length, up to twice. The last part steers the
      * search even when it still disagrees, since only the free run gives a figure.
      alterparam rhold = 1m
      alterparam vstart = $&vtry
      reset
      save v(vout) v(rfp) v(rfn) i(vsrc) i(vhold)
      if $?steady_held_only
        if $?vpeak_save
          save $vpeak_save
        end
      end
      let held_length = held_periods
      let tstop = 4 * held_periods * period
      let t_check = held_length * period
      stop when time > $&t_check
      tran $&tstep $&tstop 0 $&tstep
      set run_plot = $curplot
      set interrupted_text = "0"
      set held_vpeak_text = "0"
      set held_vpeak_at_text = "0"
      while 1
        setplot $run_plot
        let last = length(time) - 1
        let t_to = time[last]
        if t_to lt t_check - tstep
          set held_to_text = "$&t_to"
          set interrupted_text = "1"
          setplot const
          break
        end
        let t_mid = t_to - period
        let t_from = t_to - 2 * period
        if t_from lt 0
          let t_from = 0
        end
        let p_src = -v(rfp,rfn) * i(vsrc)

        * Means from the running integrals; meas avg reads a window's edges off the
        * time grid and was 0.07 % high over two periods of a plain resistor
        let held_charge = integ(i(vhold))
        let held_energy = integ(p_src)
        meas tran charge_from find held_charge at=$&t_from
        meas tran charge_mid find held_charge at=$&t_mid
        meas tran energy_from find held_energy at=$&t_from
        let held_current = (held_charge[last] - charge_from) / (t_to - t_from)
        let held_power = (held_energy[last] - energy_from) / (t_to - t_from)
        let period_change = abs((held_charge[last] - charge_mid) - (charge_mid - charge_from)) / period
        set held_current_text = "$&held_current"
        set held_power_text = "$&held_power"
        set period_change_text = "$&period_change"
        set held_to_text = "$&t_to"

        * In the held-only mode, the peak device voltage over the last period
        if $?steady_held_only
          if $?vpeak_pairs
            let in_period = time ge t_mid
            let vpeak_run = 0
            let vpeak_place = 0
            let pair_place = 0
            foreach pair $vpeak_pairs
              let pair_place = pair_place + 1
              let across = vecmax(abs($pair) * in_period)
              if across gt vpeak_run
                let vpeak_run = across
                let vpeak_place = pair_place
              end
            end
            set held_vpeak_text = "$&vpeak_run"
            set held_vpeak_at_text = "$&vpeak_place"
          end
        end
        setplot const
        let held_change = $period_change_text
        if (held_change lt held_current_tolerance * vtry / rload) | (held_length ge 4 * held_periods)
          break
        end
        let held_length = 2 * held_length
        let t_check = held_length * period
        delete all
        if held_length lt 4 * held_periods
          stop when time > $&t_check
        end
        resume
      end
      setplot const
      delete all
      destroy $run_plot
      let steady_runs = steady_runs + 1
      let task_held = task_held + 1
      let run_us = $held_to_text * 1e6
      let steady_sim_us = steady_sim_us + run_us
      let task_us = task_us + run_us
      let vpeak_held = $held_vpeak_text
      let vpeak_at_held = $held_vpeak_at_text
      if $interrupted_text > 0
        echo "steady: task $&k held run stopped short at $held_to_text s"
        let failed = 1
        break
      end

      * The source delivers -i(vhold) into VOUT; zero is the steady state, where
      * the block delivers all of the load current
      let f_try = -$held_current_text
      let block_current = vtry / rload - f_try

      * A held VOUT above the RF peaks sends power back into the source. Such a run
      * still steers VOUT but says nothing of the power.
      let input_power = $held_power_text
      let power_valid = input_power gt 0
      let log_held = ln(ptarget) - 10
      if power_valid
        let log_held = ln(input_power)
      end

      * Two runs at one amplitude give the slopes of held current, of the log of the
      * block's current and of log power over VOUT. The held current rises with
      * VOUT, so each run also narrows a bracket of the steady state.
      if same_amp gt 0
        if abs(vtry - v_last) gt 2e-4 * vtry
          let gain_run = (f_try - f_last) / (vtry - v_last)
          if gain_run gt 0.1 / rload
            let gain = gain_run
            let gain_known = 1
            let doubt_weight = measured_doubt
            if power_valid & valid_last
              let power_slope = (log_held - log_last) / (vtry - v_last)
              if abs(power_slope * vtry) gt 20
                let power_slope = 20 / vtry * power_slope / abs(power_slope)
              end
            end
            if (block_current gt 0) & (current_last gt 0)
              let current_slope = (ln(block_current) - ln(current_last)) / (vtry - v_last)
              if current_slope gt 0
                let current_slope = 0
              end
            end
          end
        end
      end
      if f_try lt 0
        if (have_below = 0) | (vtry gt v_below)
          let v_below = vtry
          let f_below = f_try
          let have_below = 1
        end
      else
        if (have_above = 0) | (vtry lt v_above)
          let v_above = vtry
          let f_above = f_try
          let have_above = 1
        end
      end

      * Newton estimate of the held steady state at this amplitude, kept inside the
      * bracket and to half of VOUT a step. The block's current falls about
      * exponentially with VOUT in a diode mode and nearly in a straight line in
      * ALL-S, so we take its log as straight in VOUT and solve for the VOUT at
      * which it meets the load current, in a few Newton steps of our own.
      let v_steady = vtry - f_try / gain
      if block_current gt 0
        let v_steady = vtry
        let solve = 0
        while solve lt 6
          let mismatch = ln(v_steady / rload) - ln(block_current) - current_slope * (v_steady - vtry)
          let v_steady = v_steady - mismatch / (1 / v_steady - current_slope)
          if v_steady le 0
            let v_steady = vtry / 2
          end
          let solve = solve + 1
        end
      end
      if abs(v_steady - vtry) gt 0.5 * vtry
        let v_steady = vtry + 0.5 * vtry * (v_steady - vtry) / abs(v_steady - vtry)
      end
      if (have_below gt 0) & (have_above gt 0)
        if (v_steady le v_below) | (v_steady ge v_above)
          let v_steady = v_below - f_below * (v_above - v_below) / (f_above - f_below)
        end
      end
      let correction = abs(v_steady - vtry) / vtry
      let log_steady = log_held + power_slope * (v_steady - vtry)
      let power_error = log_steady + ln(ratio) - ln(ptarget)
      let power_doubt = doubt_weight * abs(power_slope * (v_steady - vtry))
      if gain_known = 0
        let power_doubt = power_doubt + 0.01
      end
      let converged = (abs(f_try) lt held_current_tolerance * vtry / rload) | (gain_known & (correction lt free_reach))
      if (have_below gt 0) & (have_above gt 0)
        if v_above - v_below lt held_tolerance
          let converged = 1
        end
      end

      * A held run that is already the steady state, as from an exact warm start,
      * needs no slope for its power. The held-only mode takes it as it is.
      if held_only_mode
        if abs(f_try) lt held_current_tolerance * vtry / rload
          let converged = 1
          let power_doubt = doubt_weight * abs(power_slope * (v_steady - vtry))
        end
      end
      echo "steady: task $&k step $&step amplitude $&amp held VOUT $&vtry current $&f_try power $held_power_text run $&held"
      let v_last = vtry
      let f_last = f_try
      let current_last = block_current
      let log_last = log_held
      let valid_last = power_valid
      let same_amp = same_amp + 1

      * Free fixture from the held steady state, once its power is close enough. The
      * held power reads a little off the free one in the diode modes (0.3 to 0.8 %
      * at tt_27), so we scale it by the ratio that the last free run found.
      * The held-only mode takes the held state, with the power carried to its VOUT
      if held_only_mode & converged & power_valid & (abs(power_error) + power_doubt lt ln(1 + accept_tolerance))
        let p_held = exp(log_steady)
        let res_ok = res_ok + pick
        let res_pin = res_pin + pick * p_held
        let res_vout = res_vout + pick * v_steady
        let res_pce = res_pce + pick * v_steady * v_steady / rload / p_held
        let res_amp = res_amp + pick * amp
        let res_vhold = res_vhold + pick * v_steady
        let res_steps = res_steps + pick * step
        let res_vpeak = res_vpeak + pick * vpeak_held
        let res_vpeak_at = res_vpeak_at + pick * vpeak_at_held
        let res_amp_slope = res_amp_slope + pick * amp_slope
        let res_vout_slope = res_vout_slope + pick * vout_slope
        let res_gain = res_gain + pick * gain
        let res_current_slope = res_current_slope + pick * current_slope
        let res_power_slope = res_power_slope + pick * power_slope
        let res_ratio = res_ratio + pick * ratio
        let done = 1
        break
      end
      let free_miss = 0
      if (held_only_mode = 0) & converged & power_valid & (abs(power_error) + power_doubt lt ln(1 + power_tolerance))
        if free_runs ge max_steps
          echo "steady: task $&k found no steady state at the target power in $&step steps"
          let failed = 1
          break
        end
        let free_runs = free_runs + 1
        alterparam rhold = 1e12
        alterparam vstart = $&v_steady
        reset
        save v(vout) v(rfp) v(rfn) i(vsrc) i(vhold)
        if $?vpeak_save
          save $vpeak_save
        end

        * One transient that pauses after each window, so an extension goes on from
        * where the last check stopped
        let windows = 2
        let settled = 0
        let tstop = (2 + max_extensions) * window_periods * period
        let t_check = windows * window_periods * period
        stop when time > $&t_check
        tran $&tstep $&tstop 0 $&tstep
        set run_plot = $curplot
        set interrupted_text = "0"
        while 1
          setplot $run_plot
          let last = length(time) - 1
          let t_to = time[last]

          * A transient that fails to converge stops short of its check, and its
          * windows cannot be read, so the try fails
          if t_to lt t_check - tstep
            set free_to_text = "$&t_to"
            set interrupted_text = "1"
            setplot const
            break
          end
          let t_mid = t_to - window_periods * period

          * A step that fails at the check leaves the run a few ps short of it
          let t_first = t_mid - window_periods * period
          if t_first lt 0
            let t_first = 0
          end
          let p_src = -v(rfp,rfn) * i(vsrc)
          let vout_integral = integ(v(vout))
          let energy = integ(p_src)
          meas tran integral_first find vout_integral at=$&t_first
          meas tran integral_mid find vout_integral at=$&t_mid
          meas tran energy_mid find energy at=$&t_mid
          let window_length = t_to - t_mid
          let window_first = (integral_mid - integral_first) / window_length
          let window_last = (vout_integral[last] - integral_mid) / window_length
          let window_power = (energy[last] - energy_mid) / window_length
          set first_text = "$&window_first"
          set last_text = "$&window_last"
          set power_text = "$&window_power"
          set free_to_text = "$&t_to"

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
              if across gt vpeak_run
                let vpeak_run = across
                let vpeak_place = pair_place
              end
            end
            set vpeak_text = "$&vpeak_run"
            set vpeak_at_text = "$&vpeak_place"
          end
          setplot const
          let vout_first = $first_text
          let vout_last = $last_text
          let p_free = $power_text
          let vpeak_free = $vpeak_text
          let vpeak_at_free = $vpeak_at_text
          echo "steady: task $&k free run of $&windows windows, VOUT $&vout_first then $&vout_last, power $&p_free"
          if abs(vout_last - vout_first) lt settle_tolerance * abs(vout_last)
            let settled = 1
            break
          end
          if windows ge 2 + max_extensions
            break
          end
          let windows = windows + 1
          let t_check = windows * window_periods * period
          delete all
          if windows lt 2 + max_extensions
            stop when time > $&t_check
          end
          resume
        end
        setplot const
        delete all
        destroy $run_plot
        let steady_runs = steady_runs + 1
        let task_free = task_free + 1
        let run_us = $free_to_text * 1e6
        let steady_sim_us = steady_sim_us + run_us
        let task_us = task_us + run_us
        if $interrupted_text > 0
          echo "steady: task $&k free run stopped short at $free_to_text s"
          let failed = 1
          break
        end
        if settled = 0
          echo "steady: task $&k did not settle in $&max_extensions extensions"
          let failed = 1
          break
        end
        if p_free le 0
          echo "steady: task $&k took no power in its free run"
          let failed = 1
          break
        end
        let ratio = p_free / exp(log_steady)
        if abs(p_free / ptarget - 1) lt power_tolerance
          let res_ok = res_ok + pick
          let res_pin = res_pin + pick * p_free
          let res_vout = res_vout + pick * vout_last
          let res_pce = res_pce + pick * vout_last * vout_last / rload / p_free
          let res_amp = res_amp + pick * amp
          let res_vhold = res_vhold + pick * v_steady
          let res_steps = res_steps + pick * step
          let res_vpeak = res_vpeak + pick * vpeak_free
          let res_vpeak_at = res_vpeak_at + pick * vpeak_at_free
          let res_amp_slope = res_amp_slope + pick * amp_slope
          let res_vout_slope = res_vout_slope + pick * vout_slope
          let res_gain = res_gain + pick * gain
          let res_current_slope = res_current_slope + pick * current_slope
          let res_power_slope = res_power_slope + pick * power_slope
          let res_ratio = res_ratio + pick * ratio
          let done = 1
          break
        end
        let power_error = ln(p_free / ptarget)
        let power_doubt = 0
        let free_miss = 1
      end

      * Next amplitude, once the held state is that near and its power is outside the
      * tolerance, with the held VOUT moved along with it. The slopes come from the
      * neighbours or from the steady estimates at the last two amplitudes, held
      * between 0.05 and 1 for log amplitude over log power, and a step moves the
      * amplitude by 10 % at most, so that a flat or noisy power cannot send it off.
      * A diode mode near its threshold has P_IN rising as the seventh power of the
      * amplitude, a slope of about 0.14, and ALL-S near its own as the twelfth.
      let far = (power_error lt -far_error) & (block_current ge 0) & (block_current lt 0.1 * vtry / rload)
      let far = far & (same_amp ge 3)
      let near = power_valid & (correction lt step_reach) & (power_doubt lt step_doubt)
      let near = near & (abs(power_error) ge ln(1 + accept_tolerance))
      if (free_miss gt 0) | far | near
        if step ge max_steps
          echo "steady: task $&k found no steady state at the target power in $&step steps"
          let failed = 1
          break
        end
        let log_amp = ln(amp)
        if have_previous gt 0
          if abs(log_amp - log_amp_previous) gt 5e-3
            if abs(log_steady - log_previous) gt 4 * (power_doubt + doubt_previous) + 1e-6
              let amp_slope = (log_amp - log_amp_previous) / (log_steady - log_previous)
            end
            let vout_slope = (v_steady - v_previous) / (log_amp - log_amp_previous)
          end
        end
        if amp_slope lt 0.05
          let amp_slope = 0.05
        end
        if amp_slope gt 1
          let amp_slope = 1
        end
        if vout_slope lt 0
          let vout_slope = 0
        end
        let log_amp_previous = log_amp
        let log_previous = log_steady
        let doubt_previous = power_doubt
        let v_previous = v_steady
        let have_previous = 1
        let log_step = -amp_slope * power_error
        let amp_step_limit = ln(1.1)
        if cold & (step = 1)
          let amp_step_limit = first_step
        end
        if far
          let amp_step_limit = far_step
        end
        if abs(log_step) gt amp_step_limit
          let log_step = amp_step_limit * log_step / abs(log_step)
        end
        let amp = exp(log_amp + log_step)
        let vtry = v_steady + vout_slope * log_step
        if vtry lt 0.5 * v_steady
          let vtry = 0.5 * v_steady
        end
        let step = step + 1
        let same_amp = 0
        let have_below = 0
        let have_above = 0
        alterparam amplitude = $&amp
      else
        let vtry = v_steady
      end
    end
  end
  if done gt 0
    echo "steady: task $&k settled after $&task_held held and $&task_free free runs, $&task_us us"
  else
    echo "steady: task $&k failed after $&task_held held and $&task_free free runs, $&task_us us"
  end
  let k = k + 1
end
let steady_next = ntask
setplot const
