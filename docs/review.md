# Review table

This table follows each finding of the design review of the plan (Design review of the grosize plan) and each case of the second review that held (Design review cases). It names the test or run that covers the finding and its state. A finding is covered when that test or run exists and passes, open when the part it bears on is not built yet, and a listed miss when it is built and the case still fails.

| id | finding | covered by | state |
|---|---|---|---|
| R1 | one-level switch paths | every switch path and NMOS diode path of modenet is a full transmission gate; the draw bench decodes every gate at every corner (Mode network, Results on the schematic) | covered |
| R2 | start-up with an unpowered mode network | the start-up study at tt_27, ss_m40 and fs_m40 chose the RF-enabled network; startup_t90/schematic passes at 15 corners; the 0.5 mW case stalls at ss_m40 and is listed as study:startup_0p5mw:ss_m40 (Mode network, Start-up study) | covered, one listed miss |
| R3 | PMOS diode paths at start-up | the PMOS diode paths are gated by DP inverted from VOUT and conduct during start-up; the startup bench measures the cost at 15 corners | covered |
| R4 | extracted simulation cost | the budget study, `make budget` (Simulation budget, Results), which finds an extracted microsecond ten times the schematic one, so the reduced netlist is needed; it stands in the pending list | covered |
| R5 | settling cost of every figure | `benches/lib/steady.ctl`; its test against a plain settled transient agrees within 0.3 points (`tests/test_benches.py`) | covered |
| R6 | serial sweep rerun by a fault | the sweep bench finds each point on its own, warm-started from its neighbour; it costs 3 to 8 CPU-minutes a corner and is not in sign-off yet (Mode network, Diode modes) | open |
| R7 | sizing objective too costly | `grosize size`, not written yet | open |
| R8 | peak device voltage in the hybrid modes | the sweep bench takes vpeak at exactly 2 mW from the probe list (1.83 V in NS-PD at tt_27); ALL-D at 2 mW has no steady state at 10 corners, so the row is not measured | open |
| R9 | no room for extraction at ff_85 | the sizing rounds on extracted netlists, not run yet | open |
| R10 | swapped gate sense may not be caught | the swapped-gate study needs the sweep in sign-off, not run yet | open |
| R11 | dynamic range clipped by the grid | the range bench sweeps from 0.05 mW and prints dr_db only when the peak and both edges are bracketed (tests in `tests/test_post.py`); at tt_27 ALL-S found no steady state under 0.3 mW, so no figure yet | open |
| R12 | budget lines missing | the budget study projects every line of the plan's budget table | covered |
| R13 | guard-ring check passes on one ring | `rules/guard_rings.py` asks for both rings of a PMOS; its tests delete the outer ring and break each ring with a 0.28 um gap; the fault no_guard_ring is caught in sign-off | covered |
| R14 | balance bench memory | the balance bench saves only the vectors its sums read, from the start of its 20-period window, about 80 MB a run | covered |
| R15 | stale probe list | `benches/rect4.probes` is typed out by grosize gen and held to the built one by `[[rebuilt]]`; the sweep bench that reads it is not written yet | covered for the list, open for its use |
| R16 | Verilog-A bridge cannot follow ALL-S | the behavioural model, not fitted yet | open |
| S1 | a gate on both its right and a wrong node passes the decode count | the draw bench counts a gate right only when its own path conducts and every other path is off; `tests/test_benches.py` leaves the switch PMOS of G1 on with DN high and gets one error | covered |
