# Bias tree leg ran 36% high

The first bias tree mirrored IREF into the vbp leg with a plain NMOS (w=4u l=2u) whose drain sat at 0.78 V, against 0.24 V on the reference diode. In weak inversion the drain voltage moves the current a lot in this kit, and the leg carried 1.36 uA instead of 1 uA (tt, from an operating point of the tree). Every header mirrored from vbp ran 36% high, and the RF chain drew about 850 uA in the window instead of 650 uA.

A longer mirror device does not help here. A w=16u l=8u device at the reference's gate voltage carried 3.7 uA, because the threshold falls with channel length in this kit. Mirrors must keep the unit's length.

Fix: the reference diode and the leg mirror each got an NMOS cascode of the unit size, so the mirror's drain sits at the reference's level. The unit header (w=4u l=1u) now carries 0.96 uA at 0.15 V of drain drop at tt, 0.95 uA at ss and 0.97 uA at ff.
