* DC points of the mode network beyond the rails
*
* In each diode mode an RF pin goes a diode drop past the rail of the diode pair,
* so we hold one pin there with the other at the opposite rail, in both senses, and
* in ALL-D both pins at once. VOUT and the mode pins sit at the mode's own VOUT at
* 2 mW. Modes are numbered as in the deck: ALL-S, NS-PD, ND-PS, ALL-D.
.control
setplot const
let excursion = 0.7
let vout_hybrid = 1.1
let vout_diode = 0.9

let exc_mode = vector(10)
let exc_vout = vector(10)
let exc_rfp = vector(10)
let exc_rfn = vector(10)

* NS-PD, one pin above VOUT
let exc_mode[0] = 1
let exc_vout[0] = vout_hybrid
let exc_rfp[0] = vout_hybrid + excursion
let exc_rfn[0] = 0
let exc_mode[1] = 1
let exc_vout[1] = vout_hybrid
let exc_rfp[1] = 0
let exc_rfn[1] = vout_hybrid + excursion

* ND-PS, one pin below VSS
let exc_mode[2] = 2
let exc_vout[2] = vout_hybrid
let exc_rfp[2] = -excursion
let exc_rfn[2] = vout_hybrid
let exc_mode[3] = 2
let exc_vout[3] = vout_hybrid
let exc_rfp[3] = vout_hybrid
let exc_rfn[3] = -excursion

* ALL-D, one pin above VOUT
let exc_mode[4] = 3
let exc_vout[4] = vout_diode
let exc_rfp[4] = vout_diode + excursion
let exc_rfn[4] = 0
let exc_mode[5] = 3
let exc_vout[5] = vout_diode
let exc_rfp[5] = 0
let exc_rfn[5] = vout_diode + excursion

* ALL-D, one pin below VSS
let exc_mode[6] = 3
let exc_vout[6] = vout_diode
let exc_rfp[6] = -excursion
let exc_rfn[6] = vout_diode
let exc_mode[7] = 3
let exc_vout[7] = vout_diode
let exc_rfp[7] = vout_diode
let exc_rfn[7] = -excursion

* ALL-D at its peaks, both pins past their rails
let exc_mode[8] = 3
let exc_vout[8] = vout_diode
let exc_rfp[8] = vout_diode + excursion
let exc_rfn[8] = -excursion
let exc_mode[9] = 3
let exc_vout[9] = vout_diode
let exc_rfp[9] = -excursion
let exc_rfn[9] = vout_diode + excursion
.endc
