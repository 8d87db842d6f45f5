# Balance bench

The balance bench checks the PCE measurement by conservation of energy. At two points, ALL-S at 0.5 mW and the best mode at 2 mW, it measures the power that the RF source gives, the power in the load and the power that every transistor and resistor of rect4 dissipates, all over the same 20 periods. When the fixture is in its steady state and the input and output powers are measured right, the three agree. The bench is a signoff command bench, so it runs once for each corner, on the schematic or on the extracted netlist.

## Operation

`balance.py` reads the netlist in `$SIGNOFF_NETLIST` and flattens `rect4` from it. It collects every kit transistor (an X instance of a `sky130_fd_pr__nfet_*` or `sky130_fd_pr__pfet_*` subcircuit) with its drain, gate, source and bulk nets as seen from rect4, and every resistor and capacitor. It writes the flat rect4 into `$SIGNOFF_DIR/rect4_balance.spice` with a 0 V source between each net and the transistor terminals on it. The current of that source is the current into those terminals, so V(net) times that current, summed over the nets, is the power into the transistors. Nets on ground carry no power and get no source.

We measure the terminal currents with these sources because ngspice does not give them for the kit's devices. The kit's models are BSIM4 version 4.5, for which ngspice has the channel, junction and gate currents as separate parameters but no source, gate or bulk terminal current, neither as `@m...[is]` nor with `savecurrents`, and none of these parameters holds the charging currents.

The bench then runs two kinds of ngspice decks in `$SIGNOFF_DIR`, one thread each.

| deck | runs |
|---|---|
| `search.sp` | `benches/lib/steady.ctl` on five tasks: ALL-S at 0.5 mW, then ALL-S, NS-PD, ND-PS and ALL-D at 2 mW |
| `window.sp`, once a point | the free fixture from the held VOUT at the amplitude found, for 40 periods at a step of at most a two-hundredth of a period |

The best mode at 2 mW is the one of largest PCE among the modes that reached a steady state. The window run keeps only the last 20 periods and the vectors that the sums read. The means come from running integrals (`integ`) read at the window's edge with `meas find`, since `meas avg` reads a window's edges off the time grid.

The figure is

err = |P_devices + P_resistors + P_OUT - P_IN - P_mode| / P_IN

where P_IN is the mean of -v(rfp,rfn) * i(vsrc), P_OUT is (mean VOUT)^2 / 1 kOhm as in the PCE, P_resistors is the mean of (V across) * (V across) / R over every resistor, and P_mode is the small power that the fixture's DN and DP sources give the mode network.

## Figures

Each point prints its figures with the point's label, `0p5mw` or `2mw`.

| figure | unit | meaning |
|---|---|---|
| err_0p5mw_pct, err_2mw_pct | % | the balance error above |
| p_in_*_uw | uW | input power from the RF source |
| p_out_*_uw | uW | output power, (mean VOUT)^2 / RL |
| p_devices_*_uw | uW | power into all transistors |
| p_resistors_*_uw | uW | power in all resistors of rect4 |
| p_mode_*_uw | uW | power that the DN and DP sources give |
| p_stored_*_uw | uW | energy that CL gained over the window, divided by its length |
| pce_*_pct | % | P_OUT / P_IN of the window |
| amp_*, vout_* | V | source amplitude and mean VOUT |
| dn_2mw, dp_2mw | | pins of the best mode at 2 mW |
| balance_cpu_s | s | CPU time of the bench's ngspice runs |

p_stored is not in the balance. Since every current and voltage comes from one solution of the circuit, the sum of all element powers is zero at each time point, and the error that remains is mostly the energy that CL gains or loses while VOUT still drifts. p_stored shows how much that is. The check catches an input or output power that is measured wrong, a window that is not in the steady state, and power that goes into an element that the bench does not see.

## Failures

The bench exits with status 1 when the netlist holds a line it does not handle, an instance of a subcircuit that the netlist does not define, or a `.subckt` without `.ends`, and then prints no figure. A point prints nothing and sets status 1 when its search found no steady state (at 2 mW, when no mode did), or when its window run stops with an ngspice error or without all of its means. A mode with no steady state at 2 mW is reported on stderr and only leaves that mode out of the choice.

Independent sources inside rect4 are passed through and reported on stderr. Their power is not counted, so a source hidden in the block shows up as error. Our test stand-in uses one to drive VOUT.

## Running it alone

```
SIGNOFF_HEADER=header.spice SIGNOFF_NETLIST=cells.spice SIGNOFF_DIR=build/balance python3 benches/balance/balance.py
```

The header holds the kit's models, `.temp` and `.param vdd`, for example `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`. The netlist holds rect4 and every subcircuit it uses. The header that signoff writes includes the kit's model files directly and needs no `.spiceinit`.
