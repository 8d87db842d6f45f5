rect4 sweep: every mode at every point of the grid from 0.5 to 2 mW
.include $ROOT/benches/lib/fixture.sp
.include $ROOT/benches/rect4_probes.ctl

.control
set num_threads=1
setplot const
let frequency = 13.56e6

* Grid of the specification, then the four modes in turn
let grid = vector(7) * 0
let grid[0] = 0.50e-3
let grid[1] = 0.63e-3
let grid[2] = 0.79e-3
let grid[3] = 1.00e-3
let grid[4] = 1.26e-3
let grid[5] = 1.58e-3
let grid[6] = 2.00e-3
* Quoted, because ngspice reads a bare 0p50mw as a number
set grid_labels = ( "0p50mw" "0p63mw" "0p79mw" "1p00mw" "1p26mw" "1p58mw" "2p00mw" )
set mode_names = ( alls nspd ndps alld )
let mode_dn = vector(4) * 0
let mode_dp = vector(4) * 0
let mode_dn[2] = 1
let mode_dn[3] = 1
let mode_dp[1] = 1
let mode_dp[3] = 1

* First amplitude and VOUT of each mode at 0.5 mW; later points start from their neighbour
let mode_amp = vector(4) * 0
let mode_amp[0] = 0.85
let mode_amp[1] = 0.9
let mode_amp[2] = 0.95
let mode_amp[3] = 1.2
let mode_vout = vector(4) * 0
let mode_vout[0] = 0.6
let mode_vout[1] = 0.55
let mode_vout[2] = 0.55
let mode_vout[3] = 0.5

let task_power = vector(28) * 0
let task_dn = vector(28) * 0
let task_dp = vector(28) * 0
let task_amp = vector(28) * 0
let task_vout = vector(28) * 0
let m = 0
while m < 4
  let p = 0
  while p < 7
    let k = 7 * m + p
    let task_power[k] = grid[p]
    let task_dn[k] = mode_dn[m]
    let task_dp[k] = mode_dp[m]
    if p = 0
      let task_amp[k] = mode_amp[m]
      let task_vout[k] = mode_vout[m]
    end
    let p = p + 1
  end
  let m = m + 1
end
.endc

.include $ROOT/benches/lib/steady.ctl

.control
* One PCE and one peak voltage a mode and point; benches/post/sweep.py picks the best
setplot const
let k = 0
foreach mode $mode_names
  foreach label $grid_labels
    let pick = task_index eq k
    if mean(res_ok * pick) > 0
      let pce_point = mean(res_pce * pick) * ntask * 100
      let vpeak_point = mean(res_vpeak * pick) * ntask
      echo "pce_{$mode}_{$label} = $&pce_point"
      echo "vpeak_{$mode}_{$label} = $&vpeak_point"
    end
    let k = k + 1
  end
end
echo "sweep_runs = $&steady_runs"
echo "sweep_sim_us = $&steady_sim_us"
.endc
.end
