* Draw and decode of the mode network at DC
*
* Inputs in the const plot: supply, mode_dn and mode_dp (0 or 1 each, one element a
* mode), state_rfp and state_rfn (0 or 1, one element an RF state), and the points
* beyond the rails, one element each: exc_mode (index into the modes), exc_vout, and
* exc_rfp and exc_rfn in volts. The deck's sources are VOUT = vdd * vscale, the mode
* pins at their level times VOUT, and the RF pins at rfp and rfn times vdd. Results:
* draw_worst (A), decode_errors (gates wrong in any mode, state or point), gate_wrong
* (one element a gate) and decode_garbled, which is 1 when an input is out of range.
.control
setplot const
let step = 0.01
let r_on_max = 50e3
let off_ratio = 100
let shift_max = 0.02

* Sources in the order of the conductance vector: VSS VOUT RFP RFN DN DP G1 G2 G3 G4
let node_vss = 0
let node_vout = 1
let node_rfp = 2
let node_rfn = 3
let node_gate = vector(4) + 6

* vector(n) counts from 0 to n - 1, so node_gate is 6 7 8 9

let nmode = length(mode_dn)
let nstate = length(state_rfp)
let gate_wrong = vector(4) * 0
let draw_worst = 0
let decode_garbled = 0

* Elements are picked by mask, because ngspice cannot index a vector of length 1
let mode_index = vector(nmode)
let state_index = vector(nstate)

let m = 0
while m < nmode
  let pick_mode = mode_index eq m
  let dn_now = mean(mode_dn * pick_mode) * nmode
  let dp_now = mean(mode_dp * pick_mode) * nmode
  if (dn_now ne 0) & (dn_now ne 1)
    let decode_garbled = 1
  end
  if (dp_now ne 0) & (dp_now ne 1)
    let decode_garbled = 1
  end
  let s = 0
  while s < nstate
    setplot const
    let pick_state = state_index eq s
    let rfp_now = mean(state_rfp * pick_state) * nstate
    let rfn_now = mean(state_rfn * pick_state) * nstate
    if (rfp_now ne 0) & (rfp_now ne 1)
      let decode_garbled = 1
    end
    if (rfn_now ne 0) & (rfn_now ne 1)
      let decode_garbled = 1
    end
    if decode_garbled > 0
      echo "decode: mode $&m or RF state $&s is not made of 0 and 1"
      break
    end

    * Node that the mode table gives each gate, and its level
    let target = vector(4)
    let target[0] = node_rfn * (1 - dn_now) + node_vss * dn_now
    let target[1] = node_rfp * (1 - dn_now) + node_vss * dn_now
    let target[2] = node_rfn * (1 - dp_now) + node_vout * dp_now
    let target[3] = node_rfp * (1 - dp_now) + node_vout * dp_now
    let level = vector(4)
    let level[0] = supply * rfn_now * (1 - dn_now)
    let level[1] = supply * rfp_now * (1 - dn_now)
    let level[2] = supply * (rfn_now * (1 - dp_now) + dp_now)
    let level[3] = supply * (rfp_now * (1 - dp_now) + dp_now)

    alterparam vscale = 1
    alterparam dn = $&dn_now
    alterparam dp = $&dp_now
    alterparam rfp = $&rfp_now
    alterparam rfn = $&rfn_now

    * Draw with the gates floating, from VOUT and from the pins that are high
    alterparam rgate = 1e15
    reset
    op
    let drawn = -i(vvout) - dn_now * i(vdn) - dp_now * i(vdp)
    set drawn_text = "$&drawn"
    set op_plot = $curplot
    setplot const
    destroy $op_plot
    if $drawn_text > draw_worst
      let draw_worst = $drawn_text
    end

    * Gates held at their levels, one stepped at a time
    alterparam rgate = 1m
    let level0 = level[0]
    let level1 = level[1]
    let level2 = level[2]
    let level3 = level[3]
    alterparam vg1 = $&level0
    alterparam vg2 = $&level1
    alterparam vg3 = $&level2
    alterparam vg4 = $&level3
    reset
    let g = 0
    while g < 4
      setplot const
      let gate_source = g + 1
      let low = level[g] - step
      let high = level[g] + step
      let target_now = target[g]
      let self_now = node_gate[g]
      if g = 0
        dc vg1 $&low $&high $&step
      end
      if g = 1
        dc vg2 $&low $&high $&step
      end
      if g = 2
        dc vg3 $&low $&high $&step
      end
      if g = 3
        dc vg4 $&low $&high $&step
      end
      let conductance = vector(10)
      let conductance[0] = abs(i(vvss)[2] - i(vvss)[0])
      let conductance[1] = abs(i(vvout)[2] - i(vvout)[0])
      let conductance[2] = abs(i(vrfp)[2] - i(vrfp)[0])
      let conductance[3] = abs(i(vrfn)[2] - i(vrfn)[0])
      let conductance[4] = abs(i(vdn)[2] - i(vdn)[0])
      let conductance[5] = abs(i(vdp)[2] - i(vdp)[0])
      let conductance[6] = abs(i(vg1)[2] - i(vg1)[0])
      let conductance[7] = abs(i(vg2)[2] - i(vg2)[0])
      let conductance[8] = abs(i(vg3)[2] - i(vg3)[0])
      let conductance[9] = abs(i(vg4)[2] - i(vg4)[0])
      let conductance = conductance / (2 * step)
      let on_path = conductance[target_now]
      let conductance[target_now] = 0
      let conductance[self_now] = 0
      let other_path = vecmax(conductance)
      let wrong = (on_path * r_on_max lt 1) | (other_path * off_ratio gt on_path)
      set wrong_text = "$&wrong"
      set dc_plot = $curplot
      setplot const
      destroy $dc_plot
      if $wrong_text > 0
        let gate_wrong[g] = 1
        echo "decode: G$&gate_source wrong in mode $&m, RF state $&s"
      end
      let g = g + 1
    end
    let s = s + 1
  end
  if decode_garbled > 0
    break
  end
  let m = m + 1
end

* Points beyond the rails. An off device may be saturated here, so its conductance
* says little. A gate held at its level counts as wrong when the current that the
* other paths push into it, times the resistance of its own path, moves it by more
* than shift_max.
let nexc = length(exc_mode)
let exc_index = vector(nexc)
let x = 0
while x < nexc
  if decode_garbled > 0
    break
  end
  setplot const
  let pick_exc = exc_index eq x
  let exc_mode_now = mean(exc_mode * pick_exc) * nexc
  let vout_now = mean(exc_vout * pick_exc) * nexc
  let rfp_volts = mean(exc_rfp * pick_exc) * nexc
  let rfn_volts = mean(exc_rfn * pick_exc) * nexc
  if (exc_mode_now lt 0) | (exc_mode_now gt nmode - 1) | (exc_mode_now ne floor(exc_mode_now)) | (vout_now le 0)
    let decode_garbled = 1
    echo "decode: point $&x beyond the rails names no mode or no VOUT"
    break
  end
  let pick_mode = mode_index eq exc_mode_now
  let dn_now = mean(mode_dn * pick_mode) * nmode
  let dp_now = mean(mode_dp * pick_mode) * nmode

  let target = vector(4)
  let target[0] = node_rfn * (1 - dn_now) + node_vss * dn_now
  let target[1] = node_rfp * (1 - dn_now) + node_vss * dn_now
  let target[2] = node_rfn * (1 - dp_now) + node_vout * dp_now
  let target[3] = node_rfp * (1 - dp_now) + node_vout * dp_now
  let level = vector(4)
  let level[0] = rfn_volts * (1 - dn_now)
  let level[1] = rfp_volts * (1 - dn_now)
  let level[2] = rfn_volts * (1 - dp_now) + vout_now * dp_now
  let level[3] = rfp_volts * (1 - dp_now) + vout_now * dp_now

  let vscale_now = vout_now / supply
  let rfp_now = rfp_volts / supply
  let rfn_now = rfn_volts / supply
  alterparam vscale = $&vscale_now
  alterparam dn = $&dn_now
  alterparam dp = $&dp_now
  alterparam rfp = $&rfp_now
  alterparam rfn = $&rfn_now
  alterparam rgate = 1m
  let level0 = level[0]
  let level1 = level[1]
  let level2 = level[2]
  let level3 = level[3]
  alterparam vg1 = $&level0
  alterparam vg2 = $&level1
  alterparam vg3 = $&level2
  alterparam vg4 = $&level3
  reset
  let g = 0
  while g < 4
    setplot const
    let gate_source = g + 1
    let low = level[g] - step
    let high = level[g] + step
    let target_now = target[g]
    if g = 0
      dc vg1 $&low $&high $&step
      let pushed = abs(i(vg1)[1])
    end
    if g = 1
      dc vg2 $&low $&high $&step
      let pushed = abs(i(vg2)[1])
    end
    if g = 2
      dc vg3 $&low $&high $&step
      let pushed = abs(i(vg3)[1])
    end
    if g = 3
      dc vg4 $&low $&high $&step
      let pushed = abs(i(vg4)[1])
    end
    let conductance = vector(6)
    let conductance[0] = abs(i(vvss)[2] - i(vvss)[0])
    let conductance[1] = abs(i(vvout)[2] - i(vvout)[0])
    let conductance[2] = abs(i(vrfp)[2] - i(vrfp)[0])
    let conductance[3] = abs(i(vrfn)[2] - i(vrfn)[0])
    let conductance[4] = abs(i(vdn)[2] - i(vdn)[0])
    let conductance[5] = abs(i(vdp)[2] - i(vdp)[0])
    let on_path = conductance[target_now] / (2 * step)
    let shift = pushed / (on_path + 1e-30)
    let wrong = (on_path * r_on_max lt 1) | (shift gt shift_max)
    let shift_mv = shift * 1000
    set wrong_text = "$&wrong"
    set shift_text = "$&shift_mv"
    set dc_plot = $curplot
    setplot const
    destroy $dc_plot
    if $wrong_text > 0
      let gate_wrong[g] = 1
      echo "decode: G$&gate_source wrong at point $&x beyond the rails, mode $&exc_mode_now, moved $shift_text mV"
    end
    let g = g + 1
  end
  let x = x + 1
end
let decode_errors = gate_wrong[0] + gate_wrong[1] + gate_wrong[2] + gate_wrong[3]
.endc
