# Drain overlap kicks VBDET after the park fix

With the outputs parked at the pair's source level instead of vss, VBDET still rose by 2 to 6 mV at gate rise and took 3 to 6 us to settle within 0.3 mV. The rise grew with the drains' swing from the park level to the window level, 0.16 V at ss_cold and 0.63 V at ff_hot. The pair's gate-drain overlap is about 18 fF on the RF transistor and 21 fF on the DC transistor (from the operating point at tt), so the four pair devices under VBDET return about 80 fF times that swing, up to 50 fC at ff_hot against the 17 fC that VBDET can take. Raising the park level empties part of the channel and cancels some of it, but the best level moved from about 35 mV above the source at ss_cold to more than 70 mV at ff_hot.

Scratch runs of the core and tree (detector, replica and tree through one gate rise after 100 us of sleep), with the park level swept at each corner, showed it.

Fix: a cascode (10u/1u) between each pair drain and its output, with its gate on `vcas` from the tree's park leg. The pair's drains now sit about 0.15 V above vpark in the window at every corner, so their swing is about the same everywhere and the park offset can be set once. The cascode's own kick lands on vcas (2.1 pF of MIM), not on VBDET.
