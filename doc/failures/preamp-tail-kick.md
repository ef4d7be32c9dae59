# Preamp tail self-cascode kicked VBDET

The preamp's plain tail mirrors sit at the inputs' source, up to 0.76 V at ff_hot, and their current rises with that drain voltage (6.9 uA at ff_hot against 5.6 uA at ss_hot). The larger drop put the preamp inputs in triode at ff_hot (Vds 78 to 91 mV against 127 mV of vdsat) and held the gain there at 2.25.

A wide long device on the same gate above each mirror (mirror 32u/2u with 8 fingers, upper device 100u/8u with 25 fingers) held the mirror's drain near 40 mV and the tail at 4.85 to 4.95 uA at every corner. With 80 kohm loads the inputs kept 37 mV of margin at ff_hot and the gain was 4.24 at ss_hot and 3.51 at ff_hot (scratch operating points, `python3 op.py final` in `build/core2`). But `core_startup` at every corner then gave VBDET 12 to 16 mV high after the gate rise and 7.2 to 8.5 us to 0.3 mV (`signoff sim signoff/wake.toml core_startup --corner tt,ss_hot,ss_cold,ff_hot --out build/signoff/core2_core_startup`). With the upper device at 64u/4u and 16 fingers the rise was still 4.3 mV (ss_cold, scratch copy of the same deck). The rise scales with the upper device's gate area, so its gate charge at turn-on reaches the detector tails through the shared vbn and moves the pairs' sources under VBDET.

Not fixed. The preamp is back to its plain tails. A preamp tail filter that does not share vbn with the detector, or a cascode with a small gate, are the next things to try.
