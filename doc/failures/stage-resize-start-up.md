# Re-sized gain stages started in 3.5 us at ss_cold

With the mirror devices moved from 0.15 um to 1 um fingers, and the tree's gain leg to one 1 um finger on 200 kohm, the start-up bench gave 3.47 us at ss_cold against the 2 us row (`signoff sim signoff/wake.toml startup --corner ss_cold`, scratch run on the first cut). The gated group was slowest: the stages' lower drains, rails and coupling plates crept for several microseconds.

Cause: the hold line `vhold` sat 50 to 57 mV above the stage outputs' window level at ss_cold. At gate rise each coupling cap then pushed C_in times that step into the gain leg's line, about 0.4 pC with the 2, 2 and 4 pF caps of that cut. The leg is about 0.4 Mohm against about 10 pF of line, so it put the charge back with a time constant of 3 to 5 us, and every stage current crept with it. Shrinking the coupling caps alone gave 1.98 us. Lowering the upper loads so that the window level met `vhold` also fixed it, but cost 0.9 dB at ff_hot.

Fix: coupling caps sized for the 2 um mirror fingers (0.73 and 1.45 pF), 5 pF on each stage's own bias filter, which holds the step locally, and a `vhold` driven by a PMOS follower from a replica that tracks the stages over the corners (failure note "Half-current tree legs"). The bench now gives 1.21, 1.57, 1.29 and 1.66 us at tt, ss_hot, ss_cold and ff_hot (`--out build/signoff/f_tr`).
