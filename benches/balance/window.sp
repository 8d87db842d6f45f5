rect4 balance: energy balance at %label
.include %header
.include %netlist
.include %fixture

* Keeps the initial solution of each run out of the log
.options noinit

.control
set num_threads=1
set numdgt=12
setplot const
alterparam frequency = %frequency
alterparam amplitude = %amplitude
alterparam dn = %dn
alterparam dp = %dp
alterparam rhold = 1e12
alterparam vstart = %vstart
reset

* A reset drops the save list, so we save after it
save v(vout) v(rfp) v(rfn) i(vsrc) v(dn) v(dp) i(edn) i(edp)
%save

* The run keeps two steps before the window, so that the window's edge lies inside the data
tran %step %stop %start %step
let last = length(time) - 1
let window = time[last] - %edge

* Instantaneous powers
let p_in = -v(rfp,rfn) * i(vsrc)
let p_mode = -v(dn) * i(edn) - v(dp) * i(edp)
%devices
%resistors

* Means over the window from running integrals
foreach part p_in p_mode p_devices p_resistors vout
  let integral = integ($part)
  meas tran edge_value find integral at=%edge
  let balance_$part = (integral[last] - edge_value) / window
end
let balance_p_out = balance_vout * balance_vout / @rl[resistance]

* Energy that CL gained over the window, which the balance leaves out
meas tran vout_edge find v(vout) at=%edge
let balance_p_stored = @cl[capacitance] * (v(vout)[last] * v(vout)[last] - vout_edge * vout_edge) / (2 * window)

foreach part p_in p_mode p_devices p_resistors p_out p_stored vout
  print balance_$part
end
echo "balance: window finished"
.endc
.end
