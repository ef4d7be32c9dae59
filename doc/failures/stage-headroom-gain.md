# Lower loads for headroom cost the gain at ff_hot

With 2 um mirror fingers the lower device needs more gate voltage, and at the slow corners it left saturation with the lower loads of the earlier stages. Cutting the lower loads until it kept 60 mV at ss_cold cost 2.3 dB at ff_hot, where the fast passives shrink the loads further. More current did not buy it back: 15% more in every stage gave 0.5 dB, because the loads must fall in the same ratio, and moving current between the stages changed nothing (scratch copies of the rfgain and headroom decks, not kept).

Cause: the upper gate sits within about 12 mV of the rail at the slow corners, so the mid node is one upper Vgs below the rail, and the lower section's headroom is whatever that Vgs leaves.

Fix: the upper devices are built from wide fingers (two 13 um fingers in `gain_stage`, four 18 um in `gain_stage_out`). This kit's wide fingers have the lower threshold, which lifted the mid node by about 20 mV and allowed lower loads of 1.62 and 0.55 kohm. The worst mismatch seed at ss_cold still leaves the lower device only 18 to 28 mV out of triode (doc/rf_chain.md, "Mismatch").
