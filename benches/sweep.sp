rect4 sweep: three modes on the grid from 0.5 to 2 mW, ALL-D at 2 mW, and the crossings
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/rect4_probes.ctl

.control
set num_threads=1
setplot const
let frequency = 13.56e6

* Grid of the specification
let grid = vector(7)
let grid[0] = 0.50e-3
let grid[1] = 0.63e-3
let grid[2] = 0.79e-3
let grid[3] = 1.00e-3
let grid[4] = 1.26e-3
let grid[5] = 1.58e-3
let grid[6] = 2.00e-3
* Quoted, because ngspice reads a bare 0p50mw as a number
set grid_labels = ( "0p50mw" "0p63mw" "0p79mw" "1p00mw" "1p26mw" "1p58mw" "2p00mw" )

.include $ROOT/benches/lib/modes.ctl

* Each of the three modes from 1 mW up to 2 mW and then down to 0.5 mW, each point
* starting from the one before it in that order, and ALL-D at 2 mW from its hand
* guess. The rest of the vectors is room for the retries and the crossings.
let capacity = 80
let task_power = vector(capacity) * 0
let task_dn = vector(capacity) * 0
let task_dp = vector(capacity) * 0
let task_amp = vector(capacity) * 0
let task_vout = vector(capacity) * 0
let task_from = vector(capacity) * 0 - 1
let task_mode = vector(capacity) * 0
let task_point = vector(capacity) * 0
let order = vector(7)
let order[0] = 3
let order[1] = 4
let order[2] = 5
let order[3] = 6
let order[4] = 2
let order[5] = 1
let order[6] = 0
let order_from = vector(7) - 1
let order_from[1] = 0
let order_from[2] = 1
let order_from[3] = 2
let order_from[4] = 0
let order_from[5] = 4
let order_from[6] = 5
let grid_task = vector(28) - 1
let n = 0
let m = 0
while m lt 4
  let q = 0
  while q lt 7
    let p = order[q]
    if (m lt 3) | (p = 6)
      let task_power[n] = grid[p]
      let task_dn[n] = mode_dn[m]
      let task_dp[n] = mode_dp[m]
      let task_amp[n] = hand_amp[m] * exp(hand_amp_power[m] * ln(grid[p] / 2e-3))
      let task_vout[n] = hand_vout[m] * exp(hand_vout_power[m] * ln(grid[p] / 2e-3))
      if (m lt 3) & (order_from[q] ge 0)
        let task_from[n] = 7 * m + order_from[q]
      end
      let task_mode[n] = m
      let task_point[n] = p
      let grid_task[7 * m + p] = n
      let n = n + 1
    end
    let q = q + 1
  end
  let m = m + 1
end

.include $ROOT/benches/lib/steady.ctl

* A grid point that settled neither from its neighbour nor from the hand guess is
* tried once more from a settled neighbour on either side, the one nearer 1 mW
* first, in the same outward order, so that a miss at 1 mW does not leave the
* rest of its mode to hand guesses. The hand guess is not tried again.
setplot const
let first_retry_task = n
let m = 0
while m lt 3
  let q = 0
  while q lt 7
    let p = order[q]
    let pick = task_index eq grid_task[7 * m + p]
    if mean(res_ok * pick) = 0
      let inner = p - 1
      let outer = p + 1
      if p lt 3
        let inner = p + 1
        let outer = p - 1
      end
      if p = 3
        let inner = 4
        let outer = 2
      end
      let source_task = -1
      if (outer ge 0) & (outer lt 7)
        let pick = task_index eq grid_task[7 * m + outer]
        if mean(res_ok * pick) gt 0
          let source_task = grid_task[7 * m + outer]
        end
      end
      let pick = task_index eq grid_task[7 * m + inner]
      if (mean(res_ok * pick) gt 0) | (grid_task[7 * m + inner] ge first_retry_task)
        let source_task = grid_task[7 * m + inner]
      end
      if source_task ge 0
        let task_power[n] = grid[p]
        let task_dn[n] = mode_dn[m]
        let task_dp[n] = mode_dp[m]
        let task_amp[n] = -1
        let task_vout[n] = -1
        let task_from[n] = source_task
        let task_mode[n] = m
        let task_point[n] = p
        let grid_task[7 * m + p] = n
        let n = n + 1
      end
    end
    let q = q + 1
  end
  let m = m + 1
end

.include $ROOT/benches/lib/steady.ctl

* Start from 0 V in ALL-S at the 0.5 mW amplitude, to 90 % of the held VOUT or
* 150 us. A block that stalls there never has the supply to change its mode, so
* without the crossing no mode gives a 0.5 mW figure.
setplot const
let start_crossed = 0
let pick = task_index eq grid_task[0]
if mean(res_ok * pick) gt 0
  let start_amp = mean(res_amp * pick) * ncap
  let start_level = 0.9 * mean(res_vhold * pick) * ncap
  let start_limit = 150e-6

.include $ROOT/benches/lib/start.ctl

  if start_crossed gt 0
    echo "start_0p5mw_t90_us = $&start_t_us"
  else
    echo "sweep start: VOUT stayed under $&start_level V for 150 us at amplitude $&start_amp V"
  end
else
  echo "sweep start: ALL-S has no steady state at 0.5 mW to start from"
end

* Crossings. In each interval of the grid, two modes whose PCE, taken as straight
* lines in log power, changes order there cross where the lines meet, unless the
* third mode lies above both at that power. Each crossing runs both modes, from
* the end of the interval whose own neighbour is the other end.
setplot const
let first_interval = 0
if start_crossed = 0
  let first_interval = 1
end
let crossings = 0
let first_crossing_task = n
let i = first_interval
while i lt 6
  let a = 0
  while a lt 2
    let b = a + 1
    while b lt 3
      let c = 3 - a - b
      let ends = vector(6)
      let ends[0] = grid_task[7 * a + i]
      let ends[1] = grid_task[7 * a + i + 1]
      let ends[2] = grid_task[7 * b + i]
      let ends[3] = grid_task[7 * b + i + 1]
      let ends[4] = grid_task[7 * c + i]
      let ends[5] = grid_task[7 * c + i + 1]
      let end_ok = vector(6)
      let end_pce = vector(6)
      let e = 0
      while e lt 6
        let pick = task_index eq ends[e]
        let end_ok[e] = floor(mean(res_ok * pick) * ncap + 0.5)
        let end_pce[e] = mean(res_pce * pick) * ncap
        let e = e + 1
      end
      if end_ok[0] & end_ok[1] & end_ok[2] & end_ok[3]
        let gap_low = end_pce[0] - end_pce[2]
        let gap_high = end_pce[1] - end_pce[3]
        if gap_low * gap_high lt 0
          let t = gap_low / (gap_low - gap_high)
          let level = end_pce[0] + t * (end_pce[1] - end_pce[0])
          let above = 0
          if end_ok[4] & end_ok[5]
            if end_pce[4] + t * (end_pce[5] - end_pce[4]) gt level
              let above = 1
            end
          end
          if above = 0
            let crossings = crossings + 1
            let power = exp(ln(grid[i]) + t * (ln(grid[i + 1]) - ln(grid[i])))
            let power_mw = power * 1e3
            let modes = vector(2)
            let modes[0] = a
            let modes[1] = b
            let j = 0
            while j lt 2
              let mm = modes[j]
              let task_power[n] = power
              let task_dn[n] = mode_dn[mm]
              let task_dp[n] = mode_dp[mm]
              let task_amp[n] = hand_amp[mm] * exp(hand_amp_power[mm] * ln(power / 2e-3))
              let task_vout[n] = hand_vout[mm] * exp(hand_vout_power[mm] * ln(power / 2e-3))
              let task_from[n] = grid_task[7 * mm + i]
              if i ge 3
                let task_from[n] = grid_task[7 * mm + i + 1]
              end
              let task_mode[n] = mm
              let task_point[n] = 6 + crossings
              let n = n + 1
              let j = j + 1
            end
            * A name in a list subscript ends at its first underscore
            let item = a + 1
            set mode_a = $mode_names[$&item]
            let item = b + 1
            set mode_b = $mode_names[$&item]
            echo "sweep crossing $&crossings: $mode_a $mode_b $&power_mw mW"
          end
        end
      end
      let b = b + 1
    end
    let a = a + 1
  end
  let i = i + 1
end

.include $ROOT/benches/lib/steady.ctl

* One line a point for benches/post/sweep.py, from its last task, and the figures
* of each point that settled. The 0.5 mW points give figures only after the start
* from 0 V.
setplot const
let point_tasks = vector(22 + 2 * crossings)
let j = 0
let m = 0
while m lt 4
  let p = 0
  while p lt 7
    if (m lt 3) | (p = 6)
      let point_tasks[j] = grid_task[7 * m + p]
      let j = j + 1
    end
    let p = p + 1
  end
  let m = m + 1
end
let k = first_crossing_task
while k lt ntask
  let point_tasks[j] = k
  let j = j + 1
  let k = k + 1
end
let j = 0
while j lt length(point_tasks)
  let k = point_tasks[j]
  let pick = task_index eq k
  let m = floor(mean(task_mode * pick) * ncap + 0.5)
  let p = floor(mean(task_point * pick) * ncap + 0.5)
  let item = m + 1
  set mode = $mode_names[$&item]
  if p lt 7
    let item = p + 1
    set point = "$grid_labels[$&item]"
  else
    let crossing = p - 6
    set point = "cross$&crossing"
  end
  let ok = floor(mean(res_ok * pick) * ncap + 0.5)
  if ok gt 0
    echo "sweep task $&k: $mode $point settled"
    if (p gt 0) | (start_crossed gt 0)
      let pce_point = mean(res_pce * pick) * ncap * 100
      let vpeak_point = mean(res_vpeak * pick) * ncap
      echo "pce_{$mode}_{$point} = $&pce_point"
      echo "vpeak_{$mode}_{$point} = $&vpeak_point"
    end
  else
    echo "sweep task $&k: $mode $point unsettled"
  end
  let j = j + 1
end
echo "sweep_runs = $&steady_runs"
echo "sweep_sim_us = $&steady_sim_us"
.endc
.end
