rect4 budget: ALL-S bridge of two rect4_mn and two rect4_mp, 10 us from 0 V

* Kit models and the two power cells, written into the run folder by the run script
.include netlist.spice

.param amplitude=1.05 frequency=13.56meg
.csparam frequency={frequency}

* Floating RF source, VSS is node 0
VRF RFP RFN sin(0 {amplitude} {frequency})

* ALL-S bridge
XM1 RFP RFN 0 rect4_mn
XM2 RFN RFP 0 rect4_mn
XM3 RFP RFN VOUT 0 rect4_mp
XM4 RFN RFP VOUT 0 rect4_mp

* Load
RL VOUT 0 1k
CL VOUT 0 10n

.control
set num_threads=1
* Solver from the command line, ngspice -D solver=sparse or solver=klu
option $solver
save v(rfp) v(rfn) v(vout) i(vrf)

* Transient from 0 V
let period = 1 / frequency
let tmax = period / 200
let tstop = 10u
tran $&tmax $&tstop 0 $&tmax
rusage all

* Sanity window
let periods = floor(1u / period)
let from = tstop - periods * period
let vout_from = tstop - 1u
let p = v(rfp,rfn) * -i(vrf)
meas tran p_in avg p from=$&from to=$&tstop
meas tran vout_mean avg v(vout) from=$&vout_from to=$&tstop

let p_in_mw = p_in * 1000
echo "figure p_in_periods = $&periods"
echo "figure vout_mean_v = $&vout_mean"
echo "figure p_in_mw = $&p_in_mw"
.endc

.end
