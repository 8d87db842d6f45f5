rect4 extraction comparison: ALL-S at a fixed amplitude, then the start from 0 V
* The run script puts the models, the solver option and the cell views under the
* title line, and gives the amplitude and the starting VOUT as -D amp=... vout=...
.include $ROOT/benches/lib/fixture.sp

.control
set num_threads=1
setplot const
let frequency = 13.56e6
let period = 1 / frequency
let tstep = period / 200
let steady_runs = 0
let steady_sim_us = 0

* Load of the fixture
let load_ohms = 1e3
let load_farads = 10e-9

* Free run from the given VOUT, judged over its last 40 periods. The output
* power counts the energy that the load capacitor gains in the window, so a
* view that settles a little away from the starting VOUT is not biased.
alterparam amplitude = $amp
alterparam vstart = $vout
alterparam rhold = 1e12
alterparam dn = 0
alterparam dp = 0
reset
save v(vout) v(rfp) v(rfn) i(vsrc)
let tstop = 120 * period
let t_from = 80 * period
tran $&tstep $&tstop 0 $&tstep
set run_plot = $curplot
let p_src = -v(rfp,rfn) * i(vsrc)
let energy = integ(p_src)
let vout_square = integ(v(vout) * v(vout))
let vout_integral = integ(v(vout))
meas tran energy_from find energy at=$&t_from
meas tran square_from find vout_square at=$&t_from
meas tran integral_from find vout_integral at=$&t_from
meas tran vout_from find v(vout) at=$&t_from
let last = length(time) - 1
let window = time[last] - t_from
let p_in = (energy[last] - energy_from) / window
let vout_wave = v(vout)
let stored = load_farads * (vout_wave[last] ^ 2 - vout_from ^ 2) / 2
let p_out = (vout_square[last] - square_from) / load_ohms / window + stored / window
let pce = 100 * p_out / p_in
let vout_mean = (vout_integral[last] - integral_from) / window
let p_in_mw = p_in * 1e3
set pce_text = "$&pce"
set p_in_text = "$&p_in_mw"
set vout_text = "$&vout_mean"
setplot const
destroy $run_plot
let vout_mean = $vout_text
echo "pce = $pce_text"
echo "p_in_mw = $p_in_text"
echo "vout_mean = $vout_text"

* Start from 0 V to 90 % of this view's own VOUT
let steady_sim_us = tstop * 1e6
let start_amp = $amp
let start_level = 0.9 * vout_mean
let start_limit = 150e-6
.include $ROOT/benches/lib/start.ctl
if start_crossed > 0
  echo "t90_us = $&start_t_us"
else
  echo "compare: VOUT stayed under $&start_level V for 150 us"
end
echo "sim_us = $&steady_sim_us"
.endc
.end
