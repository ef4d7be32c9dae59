# Chain start-up still misses 2 us

The start-up row asks for every gated node at its window level within 2 us of gate rise after a full sleep. Three fixes have been tried and recorded, each with `signoff sim signoff/wake.toml startup --corner CORNER`:

| Attempt | Change | settle_us (tt, ss_hot, ss_cold, ff_hot) | Slowest |
|---|---|---|---|
| 1 | weak keeper on the output stage (first build) | 10.9, 11.5, 11.0, 11.1 | VBDET, from the pairs' channel charge ("VBDET moves by 0.2 V at gate rise") |
| 2 | detector parked at vpark with cascodes, gain stages rebuilt with held plates, output plate decoupled (runs in `build/gain2/su_CORNER`, the bench's own post script on a deck with three probe names renamed) | 6.26, not run, 6.17, not run | VBDET, kicked through vbp and vbn by the RF stages' turn-on |
| 3 | VBDET carried by the reference stack itself, output stage held at `vhold` in sleep, park level lowered (`--out build/signoff/coord_startup3`) | 2.93, 3.12, 3.07, stopped with 'timestep too small' (3.0 on a scratch copy with the 0.6 pF reference decoupling that the tree now has) | detector outputs to 1 mV, then VBDET |

The core on its own now meets the budget: `signoff sim signoff/wake.toml core_startup --corner tt,ss_hot,ss_cold,ff_hot --schematic --out build/signoff/coord_cs_final` (the tree and the core, with the last gain stage replaced by a quiet 500 ohm source) gives VBDET within 0.3 mV after 1.40, 1.43, 1.10 and 1.23 us, the RF gate within 0.3 mV of VBDET after 0.20, 0.25, 0.21 and 0.19 us, and the outputs within 1 mV after 1.22, 1.05, 1.20 and 1.49 us (tt, ss_hot, ss_cold, ff_hot).

In the chain the output stage's own turn-on is what remains. A scratch run of the tt startup deck (`build/signoff/coord_startup3/spec/startup/tt/run.sp` with more nodes saved, not kept) shows the output stage's internal output `drain2` ringing at gate rise with a period of about 0.25 us: +0.34 V at 50 ns, +0.02 V at 0.2 us, +0.33 V at 0.3 us, +0.10 V at 0.5 us and within 12 mV after 1 us. The 7.8 pF and 12.6 kohm high-pass passes it to the detector's plate, the RF gate moves by up to 0.22 V against its final level, VBDET by up to 22 mV, and the detector outputs then need about 3 us to come within 1 mV. The likely loop is the stage's own: at a few MHz the 9.6 pF mid node is no AC ground, so a rise of the mid node lifts the lower drain, which the 3 pF coupling cap hands to the upper gate, and the upper device follows as a source follower onto the mid node, a loop gain near 0.8 at gate rise.

A 2u/0.13u switch that tied the detector's plate to vss until 1 us after EN did not help (scratch runs at tt and ss_hot, not kept: settle figures as before), because it was too weak against the 7.8 pF.

Not fixed. The ways still open are damping that loop (a smaller coupling cap or a stiffer bias on the upper gate, or a larger mid-node bypass), a mid-node hold in sleep that costs less gain than the keeper tried so far, and a second enable from the sequencer for a strong switch on the detector's plate.
