* Start of the free fixture from 0 V in ALL-S, control lines for a bench's .control block
*
* The bench sets start_amp (V), start_level (V) and start_limit (s) in the const plot,
* after steady.ctl has set up the fixture. The run stops once VOUT passes start_level
* or at start_limit. It leaves start_crossed (1 or 0), start_t_us (the crossing, or 0)
* and start_us (the simulated time), and adds to the totals of steady.ctl.
setplot const
alterparam dn = 0
alterparam dp = 0
alterparam amplitude = $&start_amp
alterparam rhold = 1e12
alterparam vstart = 0
reset
save v(vout)

* ngspice stops with VOUT exactly at the level it was given, so we stop a little
* past it and keep the crossing strictly inside the run
let start_stop = 1.001 * start_level
stop when v(vout) > $&start_stop
tran $&tstep $&start_limit 0 $&tstep
set run_plot = $curplot
set crossed_text = "0"
set crossing_text = "0"
if vecmax(v(vout)) > start_level
  meas tran start_crossing when v(vout)=$&start_level cross=1
  let crossing_us = start_crossing * 1e6
  set crossed_text = "1"
  set crossing_text = "$&crossing_us"
end
let run_us = vecmax(time) * 1e6
set run_us_text = "$&run_us"
setplot const
delete all
destroy $run_plot
let start_crossed = $crossed_text
let start_t_us = $crossing_text
let start_us = $run_us_text
let steady_runs = steady_runs + 1
let steady_sim_us = steady_sim_us + start_us
