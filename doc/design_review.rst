Design review
=============

This table follows every finding of the design review of the plan (Design review
of the grosize plan, all three rounds, R1 to R26) and the case of the second
review that held (S1). Each row gives the case that fails, how much it costs,
the fix or the reason for none, and the test or run that covers it.

Severity is *high* when the case fails a binding row or signs off a wrong
figure, *medium* when it breaks the CI budget or lets a fault through a check,
and *low* when it costs a stretch row or a report. A row is *covered* when its
test or run exists and passes, *open* while the part it bears on is not built,
and a *listed miss* when the part is built and the case still fails.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 22 8

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - state
   * - R1
     - A PMOS-only switch path gated at 0 V holds G1 at 0.5 V or more in ALL-S
       at 1 mW, so M1 shunts to VSS at the RFP peak and the ALL-S rows fail at
       every corner.
     - high
     - Every switch path and every NMOS diode path of modenet is a full
       transmission gate.
     - mode_decode/schematic and pce_alls_1mw/schematic at 15 corners, sign-off
       run of 2026-12-24 at 01:34 UTC (Mode network, Results on the schematic).
     - covered
   * - R2
     - From 0 V at 1 mW a PMOS pass device gated at 0 V holds G3 and G4 above
       0.67 V, so VOUT rises through the p+ to n-well junctions alone.
     - high
     - The network was chosen on a schematic start-up run of three candidates.
       The switch NMOS follow the opposite RF input through an enable node, so
       they work from the RF drive alone.
     - the first start-up study, run of 2026-12-24 at 01:24 UTC (Mode network,
       How we got here), and the start-up study of 07:01 UTC, in which the
       current network starts at 1 mW and at 0.5 mW at all 15 corners (Mode
       network, Results on the schematic).
     - covered
   * - R3
     - A PMOS diode path gated from DP inverted follows VOUT at start-up, so it
       conducts whatever is drawn, and a rule that no diode path conducts
       cannot hold.
     - medium
     - The rule binds the NMOS pair only. The PMOS diode paths may conduct until
       VOUT is up, and the start-up row measures the cost.
     - startup_t90/schematic at 15 corners, run of 01:34 UTC.
     - covered
   * - R4
     - An extracted power cell costs many times its schematic, which could put a
       CI run at hours.
     - medium
     - Fingers of at least 10 um, at most 64 power fingers, the cost measured on
       the first layout, and a reduced netlist of our own as the view that the
       rows are signed off on.
     - the budget study, runs A to C of 2026-12-23 (Simulation budget, Results):
       an extracted microsecond costs ten times a schematic one. The power cells
       and modenet are signed off on the reduced view. With each device's
       fingers one instance, the reduced bridge costs 0.14 times its schematic
       and stays within about a tenth of each tolerance of the full extraction
       (Simulation budget, The reduced view, runs of 2026-12-25).
     - covered
   * - R5
     - A run started 5 % off its final value needs about 21 us to settle, so a
       search of such runs costs 80 to 180 us a point.
     - medium
     - Every steady state is found with VOUT held, in runs of four periods, and
       the free fixture starts there and is accepted on its first two windows.
     - the held steady-state routine and its test against a settled transient,
       within 0.3 points.
     - covered
   * - R6
     - Amplitude continuation makes the sweep one serial chain, and a fault
       reruns it at 15 corners.
     - medium
     - Each grid point is found on its own, warm-started from its neighbour, and
       the pce bench holds nothing but the 1 mW ALL-S point.
     - the sweep bench in sign-off: each mode works outward from 1 mW, each
       point warm-started from its neighbour (Sweep and range benches, The
       sweep). A corner costs 3 to 7 CPU-minutes, so the fault that reruns it
       runs at a release only.
     - covered
   * - R7
     - Scoring a candidate against every row takes about 350 settled transients,
       about 150 CPU-hours for 400 evaluations.
     - medium
     - One evaluation is four held steady states a corner at six corners, the
       start from 0 V at ss_m40 and the draw bench's DC points.
     - ``grosize size``: 152 CPU s an evaluation in the swarm run of 22:42 UTC
       on 2026-12-24 (Sizing, The committed sizes), so 400 evaluations take
       about 17 CPU-hours, about 2.1 hours on 8 cores against the hour of the
       plan. With the corner's models inline, the run of 2026-12-25 at 00:40
       UTC took 101 CPU s an evaluation, about 1.4 hours for 400 (Sizing, Cost
       of a run).
     - listed miss
   * - R8
     - A cross-coupled switch sees the whole amplitude as its gate voltage, so
       in the hybrid modes at 2 mW vpeak_2mw can pass 1.95 V at the cold
       corners before extraction.
     - high
     - The hand equations give each mode's 2 mW amplitude, fs_m40 and sf_m40
       are sizing corners with vpeak in the objective, and vpeak is taken at a
       searched power.
     - the sweep bench in sign-off takes vpeak at 2 mW in all four modes at 15
       corners, at most 1.909 V at ss_m40 and sf_m40 (Sweep and range benches,
       Results with the selector network), and the peak-voltage study names
       the device (Mode network, Peak device voltage at 2 mW).
     - covered
   * - R9
     - The feasibility sizes leave about one point of margin on the ALL-S row
       at ff_85 and fs_85 before any wiring.
     - high
     - The last sizing rounds run on the extracted netlist and aim at 3 points
       of margin there.
     - pce_alls_1mw/schematic gives 55.96 % at ff_85 with the sized design
       (sign-off run of 2026-12-24 at 23:56 UTC, Sizing, Confirmation at 15
       corners). A 39 um NMOS gains the 3 points but fails vpeak_2mw and the
       start at ss_m40 (Sizing, The committed sizes). One evaluation on the
       extracted power cells is within the held figures' noise of the
       schematic, and the search rounds on them are not run (Sizing, After
       extraction).
     - listed miss
   * - R10
     - Swapping the select of a device pair only relabels the modes, and
       swapping one device may still give 50 % at 0.5 mW, so the fault may not
       be caught.
     - medium
     - The patch swaps one device's two transmission gates, is run at 15
       corners before its entry is written, and a second entry holds it to
       mode_decode.
     - the swapped-gate sweep at 15 corners (Mode network, Swapped gate
       sense): pce_best_0p5mw has no figure at tt_m40 and ss_m40, where the
       patched block stalls from 0 V, and stays above 50 % at the other 13.
       swap_gate_decode is caught by mode_decode after extraction, on the
       patched layout's reduced view (CI run of 2026-12-25 at 08:38 UTC), and
       swap_gate_sense is entered for release runs.
     - covered
   * - R11
     - The ALL-S peak and its lower 80 % edge lie under 0.5 mW, so a grid from
       0.5 mW reports at most about 6 dB as if measured.
     - low
     - A range bench of its own runs from 0.05 mW and prints dr_db only when
       the peak and both edges are bracketed.
     - the range bench and its tests on an ideal stand-in with known edges
       (tests/test_sweep_range.py, tests/test_post.py). It runs outside CI,
       and at 15 corners it printed dr_db at seven.
     - covered, out of CI
   * - R12
     - The budget priced one configuration and left out the nvt comparison,
       the build, the patched copies and the Verilog-A check.
     - low
     - Every configuration and CI step has a line of its own.
     - the budget projection (Simulation budget, Projection of the CI budget).
     - covered
   * - R13
     - A PMOS's inner n+ ring alone passes a check that asks for a closed tap
       ring, so a patch that drops the outer p+ ring passes.
     - medium
     - The guard-ring check asks for both rings of a PMOS.
     - the guard-ring tests, among them modenet with one well's outer ring
       removed, and the fault no_guard_ring in sign-off.
     - covered
   * - R14
     - Saving every terminal current of the extracted netlist over a run takes
       about 2 GB for 20 us.
     - low
     - The balance bench saves an explicit list from the start of its window.
     - the balance bench, about 80 MB a run.
     - covered
   * - R15
     - A probe list that is not rebuilt lets a new device drop out of vpeak_2mw.
     - medium
     - The probe list is typed out by grosize and held to the built one by
       ``[[rebuilt]]``.
     - ``[[rebuilt]]`` on the probe list passes. The sweep that reads it is not
       in sign-off.
     - covered for the list, open for its use
   * - R16
     - A behavioural bridge of fixed drops and conductances misses ALL-S by
       about ten points at the ends of the range.
     - medium
     - The model gates each switch from the opposite input with a fitted
       square-law channel.
     - the model is not fitted.
     - open
   * - R17
     - A single gate rail held at the highest RF node sits about 2.2 V above the
       opposite input in ALL-D at 2 mW, so vpeak_2mw fails at every corner.
     - high
     - Each off PMOS takes its gate and well from the higher of VOUT and its
       own RF terminal through a local selector.
     - the peak-voltage study of 07:18 UTC: all four modes settle at 2 mW at
       15 corners and the largest device voltage is 1.910 V (Mode network, Peak
       device voltage at 2 mW).
     - covered
   * - R18
     - In ALL-D the off switch NMOS of G3 and G4, gated at VSS, conducts when
       its RF input falls a diode drop below VSS and pulls G3 to -0.65 V.
     - high
     - An off NMOS takes its gate from the lower of VSS and its own RF terminal,
       and the draw bench adds DC points beyond the rails.
     - the draw bench's points beyond the rails, decode_errors 0 at 15 corners
       in the sign-off run of 07:18 UTC, and its test on the previous network,
       which counts G3 moved by 577 mV at RFN of -0.7 V in ALL-D.
     - covered
   * - R19
     - The sweep, range, swapped-gate and nvt benches as written need about
       150 minutes of wall time on 2 cores against 60.
     - high
     - A reduced extraction no dearer than the schematic, at most 3 CPU s a
       sweep or range point, 2 dB range steps with bisected edges, and the nvt
       comparison at three corners.
     - the sweep at 15 corners costs about 60 CPU-minutes and the range about
       90, since a free run of 40 periods alone costs more than 3 CPU s (Sweep
       and range benches, Results with the selector network). The range runs
       outside CI. The reduced extraction is built and signed off for the power
       cells and for modenet (Simulation budget, The reduced view), and costs
       0.14 times the schematic for the bridge. modenet's draw bench takes 8 to
       24 s a corner on its reduced view with KLU (Mode network, Layout). The
       whole rect4 on its reduced view still costs about seven times its
       schematic in the pce and startup benches, so its rows after extraction
       are not in CI (rect4, After extraction).
     - open
   * - R20
     - The sweep missed healthy points from its warm-start guesses, so rules
       that fail an unsettled mode fail pce_best_0p5mw at sf_m40 and sf_27.
     - medium
     - A failed point is retried from the hand guess, the sweep works outward
       from 1 mW, best-mode figures take the best settled mode, and the count of
       unsettled points is printed apart.
     - the sweep bench, and the post tests with an unsettled mode in both
       orders. At 15 corners the only unsettled points are hybrids at 0.5 mW
       at three cold corners, and every best-mode row is met.
     - covered
   * - R21
     - At ss_m40 and 0.5 mW ALL-S stalls from 0 V at 0.086 V, but the sweep
       starts from the held state and passes pce_best_0p5mw.
     - high
     - The sweep starts ALL-S at 0.5 mW from 0 V first and prints no 0.5 mW
       figure when it does not reach 90 % in 150 us.
     - the sweep bench, whose stand-in tests cross at 149.5 us, cross at
       150.5 us and stall. With the selector network the start crosses on the
       schematic at all 15 corners; with the swapped-gate patch it stalls at
       tt_m40 and ss_m40 and the sweep prints no 0.5 mW figure there. The
       sizer scores the same start at ss_m40 as a row (Sizing, One
       evaluation). The extracted top stalls at sf_m40, so pce_best_0p5mw and
       pce_best_min fail there (rect4, After extraction).
     - open
   * - R22
     - A clear NMOS on VL(RFN) gated from DN at 0 V conducts when RFN falls
       below VSS, so NG1 cannot follow RFP and M1 conducts in its wrong
       half-cycle at start-up and in ND-PS.
     - high
     - A device with a terminal on a selector node is off only with its gate at
       that node's level.
     - each clear's gate sits at its own VL while the pin is low. In the
       start-up study of 07:01 UTC the clears carried at most 1.5 pC against
       10 to 14 pC through the enables at 1 mW.
     - covered
   * - R23
     - Gates on the start-up path that take their low level from VH through a
       driver float at 0 V of VOUT and ride the swing.
     - high
     - Every gate on the start-up path gets its low level with no supply.
     - the natives from the pins give the shifted gates their low level at
       0 V of VOUT, and the 0.5 mW start crosses 90 % at all 15 corners in the
       start-up study of 07:01 UTC.
     - covered
   * - R24
     - The draft acceptance passed a network with 20.6 us of t90 at tt_27 and a
       loss of 0.41 points at ff_85, with the 0.5 mW start at three corners.
     - medium
     - The ALL-S loss is held to 0.2 points at every corner, t90 to 1.5 times
       today's, and the 0.5 mW start runs at 15 corners.
     - the sign-off run of 07:18 UTC against the previous network: ALL-S moves
       by -0.10 to +0.59 points and t90 by at most 1.05 times, and the start-up
       study of 07:01 UTC runs the 0.5 mW start at 15 corners on both networks.
     - covered
   * - R25
     - With an RF pin at VOUT plus 0.7 V in ALL-S or ND-PS the PMOS diode path
       ties G3 to VOUT, so a right network reads four errors.
     - medium
     - The points above VOUT run only in NS-PD and ALL-D, those below VSS only
       in ND-PS and ALL-D.
     - the points above VOUT run in NS-PD and ALL-D only and those below VSS
       in ND-PS and ALL-D only; the committed cell decodes with 0 errors at 15
       corners.
     - covered
   * - R26
     - An off PMOS saturated at an excursion point shows only its output
       conductance, under the 1 % threshold, so the PMOS form of the fault reads
       zero.
     - medium
     - At those points a gate is wrong when a wrong path's current times the
       right path's resistance moves it by more than 20 mV.
     - the decode tests with a stand-in path just over and just under 20 mV
       above VOUT and below VSS, and the cell with the switch PMOS of G3 gated
       by DP, which counts one error beyond the rails and none inside them.
     - covered
   * - S1
     - A gate tied to its mode-table node and to a wrong one passes the decode
       count, and the current flows where i_mode_ua does not see it.
     - medium
     - The draw bench counts a gate right only when its own path is under
       50 kOhm and every other path conducts less than a hundredth of it, in
       every mode and with the RF pins at 0 V and vdd in both senses.
     - the decode test with the switch PMOS of G1 left on with DN high, which
       counts one error.
     - covered
