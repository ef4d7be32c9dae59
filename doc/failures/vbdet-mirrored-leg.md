# VBDET followed the gated stages' kicks on vbp and vbn

With the detector's sleep state fixed, the core and the tree on their own brought VBDET back within 0.3 mV in 0.5 to 1.8 us, but the whole chain still needed about 6 us (attempt 2 in "Chain start-up missed 2 us"). VBDET came from a PMOS unit mirrored from vbp into the twin stack. Every header and mirror that switches at gate rise kicks vbp or vbn by a few mV, and VBDET moves by about 2·n·UT, 70 mV, for each e-fold of its leg's current, so a 1 mV kick on vbp moved VBDET by about 2 mV.

Fix: IREF itself flows through the twin and the unit diode below it, so nothing but IREF sets VBDET. The vbp leg mirrors that unit diode, with a cascode whose gate sits on the twin (8 units wide, so that the mirror's drain stays near the diode's level), and vbn comes from a unit copy of vbp into a diode of its own, which the tails may kick freely. The sleep current is unchanged: one leg was moved, none was added.
