* rect4 stand-in: 500 Ohm across the RF pins and a current into VOUT that gives each
* mode a PCE of line_a + line_b * x + line_c * x^2, with x the log of P_IN over 1 mW
*
* The including deck sets line_a0 to line_c3 for the modes ALL-S, NS-PD, ND-PS and
* ALL-D, and start_delay, for which the current stays off in a run from 0 V. P_IN is
* A^2 / 1 kOhm, so x is 2 ln A, and the current is sqrt(PCE * P_IN / 1 kOhm). In
* NS-PD within 0.5 % of the amplitude drift_amplitude the current also grows by the
* fraction drift a second, so that no run settles there.

.subckt rect4 RFP RFN VOUT VSS DN DP
RIN RFP RFN 500
.param alls = {(1 - dn) * (1 - dp)} nspd = {(1 - dn) * dp} ndps = {dn * (1 - dp)} alld = {dn * dp}
.param x = {2 * ln(amplitude)}
.param line_a = {alls * line_a0 + nspd * line_a1 + ndps * line_a2 + alld * line_a3}
.param line_b = {alls * line_b0 + nspd * line_b1 + ndps * line_b2 + alld * line_b3}
.param line_c = {alls * line_c0 + nspd * line_c1 + ndps * line_c2 + alld * line_c3}
.param pce = {max(line_a + line_b * x + line_c * x * x, 1e-3)}
.param current = {sqrt(pce * amplitude * amplitude / 1e6)}
.param drifting = {nspd * (abs(amplitude / drift_amplitude - 1) < 0.005)}
BOUT VSS VOUT I = {current} * ({vstart} > 0 ? 1 : (time > {start_delay} ? 1 : 0)) * (1 + {drift * drifting} * time)

* DC reference for the floating RF side, it carries no current
RREF RFN VSS 1meg
.ends rect4
