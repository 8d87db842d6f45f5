Design review cases
===================

These are the cases of the second review of the plan that held for it. Each
names the part it bears on, what goes wrong, and the rule that the part now
carries. The review table of the project tracks their state.

Gate on both nodes passes the decode count
------------------------------------------

*Part:* the draw bench and its ``decode_errors`` figure.

The plan counts a gate as wrong only when it is not connected to the node of
the mode table. A gate that is connected to that node and also to another one
passes. If the PMOS half of the RFN to G1 switch path stayed on with DN high,
G1 would sit on VSS as ND-PS asks and on RFN as well. The count stays at zero,
the current flows from RFN to VSS where ``i_mode_ua`` does not see it, LVS
agrees because the schematic carries the same error, and the best-mode PCE
rows hide it behind NS-PD.

*Rule:* the draw bench counts a gate as correct only when its intended path
conducts and each of its other paths is off, in every mode and with each RF
pin at 0 V and at vdd, the two pins in opposite senses as they move in
operation. The draw bench now judges gates that way, and its tests
hold a copy of the mode network whose G1 switch PMOS stays on with DN high to a
count of one.
