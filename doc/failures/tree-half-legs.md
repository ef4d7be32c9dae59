# Half-current tree legs

Running the tree's holding legs at a half or a quarter of the unit current went wrong in five ways before the leaner tree settled (scratch copies of the sleep and startup decks, not kept):

- A single 2 um NMOS as the sink of the half-current copy line ran 14 to 27% under half, because the narrow-width effect moves with the corner. Two unit devices in series track the unit within about 3%, and a 1.8 um PMOS diode gives the 4 um copies their 1 uA again.
- A single 32 um PMOS finger in the `vhold` replica needed about 0.1 V more gate voltage than the same width in 4 um fingers, so it is drawn with eight fingers.
- The `vhold` sink on a single 1 um device on vbn was 22% low at ss_cold and 24% high at ff_hot, which held the stage outputs 57 mV off their window level at ss_cold. A stack of four long devices follows the stages' current best of the stacks tried, and at ff_hot about 0.1 uA of switch leakage into `vhold` lifted a resistor-fed line by 120 mV, so a PMOS follower now drives the line (+20 mV there).
- The `vcas` chain stacked on the 1 uA vbn leg, to save that leg, slowed vbn's recovery from 0.82 to 1.22 us (to 1 mV) and put the detector outputs at 1.74 to 2.00 us. `vpark` fed from the follower's current passed the switch leakage into vpark, which sat 40 mV high in sleep and gave 2.75 us at ff_hot. `vcas` and `vpark` on one quarter-current leg left vcas 1.83 us from 2% at ff_hot, because vpark's leakage and the discharge switches' charge reached it through 0.66 Mohm.

Fix: `vcas` and `vpark` have legs of their own (0.23 and 0.15 uA), `vpark` has 2 pF of its own, which cut its gate-rise dip from about 110 to 4 mV, and vbn keeps its full 1 uA. The chain sleeps at 3.87 uA at tt and 4.44 uA at ff_hot (`--out build/signoff/f_tr`).
