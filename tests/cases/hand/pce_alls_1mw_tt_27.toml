# ALL-S PCE of the rect4 schematic at 1 mW and tt_27, from the pce bench.
# Run of 2026-12-24 from 20:17:12 to 20:17:19 UTC in the worktree of branch
# h-hand2 at 4990b52, by
#   signoff sim signoff/rect4.toml pce --corner tt_27 --schematic --samples 0
# The schematic is the landed rect4 (M1, M2 of 100 um, M3, M4 of 300 um, L 0.35 um)
# with its mode network.

corner = "tt_27"
nmos_width_um = 100
pmos_width_um = 300
length_um = 0.35
pce_alls_1mw = 63.041
vout_alls_1mw = 0.79383
amp_alls_1mw = 1.0429
