# Offset samples stopped with 'timestep too small'

In the first CI run two of the 40 offset samples at ss_hot (seeds 30 and 35) stopped with 'timestep too small' during the threshold ramp, where the ramp brings the StrongARM to its metastable point. Both runs were voided, so the row had no figure.

Fix: the offset bench sets `rshunt=1e12`, a 1 Tohm shunt on every node, which draws at most about 1 pA. Both seeds then ran through, with offset_per_step of -0.043 (seed 30) and 0.130 (seed 35), from runs of the two voided decks with the shunt added.
