# Preamp tail self-cascode kicked VBDET

The preamp's plain tail mirrors sit at the inputs' source, up to 0.76 V at ff_hot, and their current rises with that drain voltage (6.9 uA at ff_hot against 5.6 uA at ss_hot). The larger drop put the preamp inputs in triode at ff_hot (Vds 78 to 91 mV against 127 mV of vdsat) and held the gain there at 2.25.

A wide long device on the same gate above each mirror (mirror 32u/2u with 8 fingers, upper device 100u/8u with 25 fingers) held the mirror's drain near 40 mV and the tail at 4.85 to 4.95 uA at every corner. With 80 kohm loads the inputs kept 37 mV of margin at ff_hot and the gain was 4.24 at ss_hot and 3.51 at ff_hot (scratch operating points, `python3 op.py final` in `build/core2`). But `core_startup` at every corner then gave VBDET 12 to 16 mV high after the gate rise and 7.2 to 8.5 us to 0.3 mV (`signoff sim signoff/wake.toml core_startup --corner tt,ss_hot,ss_cold,ff_hot --out build/signoff/core2_core_startup`). With the upper device at 64u/4u and 16 fingers the rise was still 4.3 mV (ss_cold, scratch copy of the same deck). The rise scales with the upper device's gate area, so its gate charge at turn-on reaches the detector tails through the shared vbn and moves the pairs' sources under VBDET.

Fix: the preamp kept its plain tails, and its inputs went from 100u/4u to 40u/10u, the same 400 um² at a w/l of 4 instead of 25. That raises their Vgs by about 75 mV, which is the margin they lacked at ff_hot: 22 to 40 mV in saturation there (scratch operating points, `python3 op.py pa` in `build/core2`). The gain fell to 3.6 (tt), 3.3 (ss_hot), 3.9 (ss_cold) and 3.1 (ff_hot), short of the 5 that the offset budget assumed. The StrongARM's cross-coupled pairs went from 4u/0.5u to 8u/1u, which took the latch alone from 1.47 to 0.96 mV of offset sigma at ss_hot (20 mismatch samples each, `python3 latch_mc.py VARIANT ss_hot 20` in `build/core2`), so its share at the detector input, 0.96 mV over a preamp gain of 3.3 and a replica gain of 2.0, is 0.15 mV, the share that 1.5 mV through a gain of 5 would have given.
