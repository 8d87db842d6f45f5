rect4 range: best mode in 2 dB steps from 0.05 mW, and both 80 % edges by bisection
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/rect4_probes.ctl

.control
set num_threads=1
setplot const
let frequency = 13.56e6

.include $ROOT/benches/lib/modes.ctl

* Limits, by count, and the levels that end the range
let step_limit = 16
let bisections = 3
let vpeak_cap = 1.95
let fraction = 0.8
let first_power = 0.05e-3

* The steps start at 0.5 mW, where every mode settles from its hand guess, and go
* up to the cap and then down to 0.05 mW, each from the step before it. Near the
* threshold of ALL-S its input power rises so steeply with the amplitude that a
* start from below misses.
let start_step = 5

* Below 0.5 mW VOUT in a hybrid mode is under the half volt that the mode network
* needs to hold its gates, so the hybrids run from there up. ALL-D is the least
* efficient mode wherever the sweep finds it, so it is left out.
let hybrid_power = 0.5e-3

let point_limit = step_limit + 2 * bisections
let capacity = 3 * point_limit
let task_power = vector(capacity) * 0
let task_dn = vector(capacity) * 0
let task_dp = vector(capacity) * 0
let task_amp = vector(capacity) * 0
let task_vout = vector(capacity) * 0
let task_from = vector(capacity) * 0 - 1
let task_mode = vector(capacity) * 0
let task_point = vector(capacity) * 0
let point_power = vector(point_limit) * 0
let point_ok = vector(point_limit) * 0
let point_pce = vector(point_limit) * 0
let point_vpeak = vector(point_limit) * 0
let point_mode = vector(point_limit) * 0 - 1
let point_task = vector(3 * point_limit) * 0 - 1
let step_point = vector(step_limit) * 0 - 1

* Phases: 0 the steps up, 1 the steps down, 2 the lower edge, 3 the upper edge,
* 4 done. Points are numbered as they run, and step_point gives the point of each
* step. An edge is bracketed by a point inside the range and one outside it, where
* the best mode is under 80 % of the peak or at its cap.
let phase = 0
let point = 0
let range_step = start_step
let n = 0
let top_step = start_step
let halvings = 0
let low_ok = 0
let high_ok = 0
while phase lt 4
  setplot const

  * Power of this point, the modes to run and where each starts from
  let run_mode = vector(3) * 0
  let run_from = vector(3) * 0 - 1
  if phase lt 2
    let power = first_power * 10 ^ (range_step / 5)
    let step_point[range_step] = point
    let run_mode[0] = 1
    if power gt 0.999 * hybrid_power
      let run_mode[1] = 1
      let run_mode[2] = 1
    end
    let neighbour = range_step - 1
    if phase = 1
      let neighbour = range_step + 1
    end
    if range_step ne start_step
      let m = 0
      while m lt 3
        let run_from[m] = point_task[3 * step_point[neighbour] + m]
        let m = m + 1
      end
    end
  else
    if phase = 2
      let edge_in = low_in
      let edge_out = low_out
    else
      let edge_in = high_in
      let edge_out = high_out
    end
    let power = sqrt(point_power[edge_in] * point_power[edge_out])
    let mm = point_mode[edge_in]
    let run_mode[mm] = 1
    let mm = point_mode[edge_out]
    if mm ge 0
      let run_mode[mm] = 1
    end
    let m = 0
    while m lt 3
      let run_from[m] = point_task[3 * edge_out + m]
      if point_task[3 * edge_in + m] ge 0
        let run_from[m] = point_task[3 * edge_in + m]
      end
      let m = m + 1
    end
  end
  let point_power[point] = power
  let m = 0
  while m lt 3
    if run_mode[m] gt 0
      let task_power[n] = power
      let task_dn[n] = mode_dn[m]
      let task_dp[n] = mode_dp[m]
      let task_amp[n] = hand_amp[m] * exp(hand_amp_power[m] * ln(power / 2e-3))
      let task_vout[n] = hand_vout[m] * exp(hand_vout_power[m] * ln(power / 2e-3))
      let task_from[n] = run_from[m]
      let task_mode[n] = m
      let task_point[n] = point
      let point_task[3 * point + m] = n
      let n = n + 1
    end
    let m = m + 1
  end

.include $ROOT/benches/lib/steady.ctl

  * Best mode of the point, among those that settled
  setplot const
  let m = 0
  while m lt 3
    let pick = task_index eq point_task[3 * point + m]
    if (point_task[3 * point + m] ge 0) & (mean(res_ok * pick) gt 0)
      let pce_mode = mean(res_pce * pick) * ncap
      if (point_ok[point] = 0) | (pce_mode gt point_pce[point])
        let point_ok[point] = 1
        let point_pce[point] = pce_mode
        let point_vpeak[point] = mean(res_vpeak * pick) * ncap
        let point_mode[point] = m
      end
    end
    let m = m + 1
  end
  let inside = point_ok[point] & (point_vpeak[point] lt vpeak_cap)

  * Next step: up until the cap or the last step, then down to the first
  if phase = 0
    let top_step = range_step
    let range_step = range_step + 1
    if (point_ok[point] & (point_vpeak[point] ge vpeak_cap)) | (range_step ge step_limit)
      let phase = 1
      let range_step = start_step - 1
    end
  else
    if phase = 1
      let range_step = range_step - 1
    end
  end

  * After the steps: the peak, and the steps that bracket each edge
  if (phase = 1) & (range_step lt 0)
    let phase = 4

    * Both sides of | are evaluated, so the search never indexes with -1
    let peak = 0
    let have_peak = 0
    let j = 0
    while j le top_step
      let q = step_point[j]
      if point_ok[q]
        if have_peak = 0
          let peak = j
          let have_peak = 1
        end
        if point_pce[q] gt point_pce[step_point[peak]]
          let peak = j
        end
      end
      let j = j + 1
    end
    if have_peak & (peak gt 0) & (peak lt top_step)
      let level = fraction * point_pce[step_point[peak]]
      let j = peak
      while j gt 0
        let j = j - 1
        let q = step_point[j]
        if point_ok[q] = 0
          break
        end
        if point_pce[q] lt level
          let low_in = step_point[j + 1]
          let low_out = q
          let low_ok = 1
          break
        end
      end
      let j = peak
      while j lt top_step
        let j = j + 1
        let q = step_point[j]
        if point_ok[q] = 0
          break
        end
        if (point_pce[q] lt level) | (point_vpeak[q] ge vpeak_cap)
          let high_in = step_point[j - 1]
          let high_out = q
          let high_ok = 1
          break
        end
      end
    end
    if high_ok
      let phase = 3
    end
    if low_ok
      let phase = 2
    end
  else
    if phase ge 2

      * Bisection: this point replaces the end of the bracket on its own side, and a
      * point where no mode settled leaves the edge undecided
      if point_ok[point] = 0
        if phase = 2
          let low_ok = 0
        else
          let high_ok = 0
        end
        let halvings = bisections
      else
        let halvings = halvings + 1
        if inside & (point_pce[point] ge level)
          if phase = 2
            let low_in = point
          else
            let high_in = point
          end
        else
          if phase = 2
            let low_out = point
          else
            let high_out = point
          end
        end
      end
      if halvings ge bisections
        let halvings = 0
        if (phase = 2) & high_ok
          let phase = 3
        else
          let phase = 4
        end
      end
    end
  end
  let point = point + 1
end

* One line a task, and one a point in rising power with the steps first, for
* benches/post/range.py
setplot const
let k = 0
while k lt ntask
  let pick = task_index eq k
  let m = floor(mean(task_mode * pick) * ncap + 0.5)
  let item = m + 1
  set mode = $mode_names[$&item]
  let power_mw = mean(task_power * pick) * ncap * 1e3
  if mean(res_ok * pick) gt 0
    echo "range task $&k: $mode $&power_mw mW settled"
  else
    echo "range task $&k: $mode $&power_mw mW unsettled"
  end
  let k = k + 1
end
let line = 0
let j = 0
while j lt point
  if j le top_step
    let q = step_point[j]
    set kind = "step"
  else
    let q = j
    set kind = "edge"
  end
  let power_mw = point_power[q] * 1e3
  if point_ok[q]
    let item = point_mode[q] + 1
    set mode = $mode_names[$&item]
    let pce_point = point_pce[q] * 100
    let vpeak_point = point_vpeak[q]
    echo "range point $&line: $kind $&power_mw mW $mode pce $&pce_point vpeak $&vpeak_point"
  else
    echo "range point $&line: $kind $&power_mw mW none"
  end
  let line = line + 1
  let j = j + 1
end
echo "range_runs = $&steady_runs"
echo "range_sim_us = $&steady_sim_us"
.endc
.end
