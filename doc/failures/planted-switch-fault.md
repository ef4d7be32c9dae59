# The planted switch fault stopped moving the sleep current

The planted fault of the sleep-current row drove the input stage's series switch from EN instead of ENB, so that the stage's header fed it through the whole sleep. After the tree's hold lines were made leaner, the clean-clone CI run of commit 0894680 reported that no item of the sleep-current row went from pass to fail: with the fault the chain slept at 3.89, 4.18, 4.51 and 5.62 uA at tt, ss_hot, ss_cold and ff_hot (`build/signoff/wake/faults/input_switch_phase` of that run), under the 6 uA row.

Cause: in sleep the input stage's footer is open, so the header's current has no path to vss through the inverter, and the held output's only path is the `vhold1` line, now 0.65 Mohm above a single finger. That limits the faulty current to about 1 uA at ff_hot.

Fix: the planted fault is the same slip in `gain_stage` (`tests/faults/stage_switch_phase.patch`). Its rail then feeds the held output through the 3.26 kohm load into `vhold`, whose PMOS follower sinks it: the chain sleeps at 24 to 28 uA at the four corners (scratch copy of the design with the patch applied, `signoff sim signoff/wake.toml sleep --corner tt,ss_hot,ss_cold,ff_hot`). The input stage's slip still costs 1.2 uA at ff_hot, which no row catches.

Once the gain stage was drawn, the patch of its schematic alone would no longer have reached the sleep bench: the patched schematic would not match the unpatched drawing, LVS would fail, and the bench would simulate the extracted stage without the fault. The patch now moves the switch's gate line onto EN in `layout/gain_stage.py` as well, so that drawing and schematic agree. With it, a patched clone slept at 28.4 uA at tt (`signoff sim signoff/wake.toml sleep --corner tt`).
