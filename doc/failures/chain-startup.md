# Chain start-up missed 2 us

The start-up row asks for every gated node at its window level within 2 us of gate rise after a full sleep. Five fixes have been tried and recorded; the fifth meets the row. The first three, each with `signoff sim signoff/wake.toml startup --corner CORNER`:

| Attempt | Change | settle_us (tt, ss_hot, ss_cold, ff_hot) | Slowest |
|---|---|---|---|
| 1 | weak keeper on the output stage (first build) | 10.9, 11.5, 11.0, 11.1 | VBDET, from the pairs' channel charge ("VBDET moves by 0.2 V at gate rise") |
| 2 | detector parked at vpark with cascodes, gain stages rebuilt with held plates, output plate decoupled (runs in `build/gain2/su_CORNER`, the bench's own post script on a deck with three probe names renamed) | 6.26, not run, 6.17, not run | VBDET, kicked through vbp and vbn by the RF stages' turn-on |
| 3 | VBDET carried by the reference stack itself, output stage held at `vhold` in sleep, park level lowered (`--out build/signoff/coord_startup3`) | 2.93, 3.12, 3.07, stopped with 'timestep too small' (3.0 on a scratch copy with the 0.6 pF reference decoupling that the tree now has) | detector outputs to 1 mV, then VBDET |

The core on its own now meets the budget: `signoff sim signoff/wake.toml core_startup --corner tt,ss_hot,ss_cold,ff_hot --schematic --out build/signoff/coord_cs_final` (the tree and the core, with the last gain stage replaced by a quiet 500 ohm source) gives VBDET within 0.3 mV after 1.40, 1.43, 1.10 and 1.23 us, the RF gate within 0.3 mV of VBDET after 0.20, 0.25, 0.21 and 0.19 us, and the outputs within 1 mV after 1.22, 1.05, 1.20 and 1.49 us (tt, ss_hot, ss_cold, ff_hot).

In the chain the output stage's own turn-on is what remains. A scratch run of the tt startup deck (`build/signoff/coord_startup3/spec/startup/tt/run.sp` with more nodes saved, not kept) shows the output stage's internal output `drain2` ringing at gate rise with a period of about 0.25 us: +0.34 V at 50 ns, +0.02 V at 0.2 us, +0.33 V at 0.3 us, +0.10 V at 0.5 us and within 12 mV after 1 us. The 7.8 pF and 12.6 kohm high-pass passes it to the detector's plate, the RF gate moves by up to 0.22 V against its final level, VBDET by up to 22 mV, and the detector outputs then need about 3 us to come within 1 mV. The likely loop is the stage's own: at a few MHz the 9.6 pF mid node is no AC ground, so a rise of the mid node lifts the lower drain, which the 3 pF coupling cap hands to the upper gate, and the upper device follows as a source follower onto the mid node, a loop gain near 0.8 at gate rise.

A 2u/0.13u switch that tied the detector's plate to vss until 1 us after EN did not help (scratch runs at tt and ss_hot, not kept: settle figures as before), because it was too weak against the 7.8 pF.

Not fixed. The ways still open are damping that loop (a smaller coupling cap or a stiffer bias on the upper gate, or a larger mid-node bypass), a mid-node hold in sleep that costs less gain than the keeper tried so far, and a second enable from the sequencer for a strong switch on the detector's plate.

## Where the remaining time goes

A fourth round looked for the causes before changing the design again. Each figure below comes from the startup deck of `signoff sim signoff/wake.toml startup --corner tt --out build/signoff/t_startup` (settle_us 2.91, gated 2.05, gate 1.95, outputs 2.91 us), copied to a scratch folder with the cells edited and run again with ngspice, then read with the bench's own post script. The gain figures come from the rfgain deck of `signoff sim signoff/wake.toml rfgain --corner tt,ss_hot` treated the same way. None of these edits is in the design.

| Scratch edit | settle_us at tt | Gain at tt, ss_hot (dB) |
|---|---|---|
| none | 2.91 | 43.65, 41.51 |
| coupling cap between the sections of every gain stage cut to a third | 2.87 | 42.23, 40.28 |
| upper gate's bias resistor cut to a quarter | 2.83 | 42.71, 40.32 |
| that resistor halved and the two bias diodes doubled, so the gate keeps its level | 2.85 | 43.94, 41.44 |
| the input stage's split-gate cap cut from 3 pF to 1 pF | 2.80 | 43.71, 41.59 |
| the last two together | 2.75 | not run |
| the input stage's header filter fed from an ideal source at vbp's level (a diagnosis, not a circuit) | 2.10 | not run |
| the detector tails' line fed from an ideal source at vbn's level (a diagnosis, not a circuit) | 2.14 | not run |
| the last two edits but one, plus the always-on copies moved to a second PMOS line of their own | 2.44 (3.22 for the same scratch method unedited at ss_hot, 2.76 edited) | not run |

The last row is not a design result, because the second line, drawn at half the unit's width, sat 13 mV above vbp and so moved every copy's current by about 30%.

What these runs show, in order of weight:
- The input stage's header (600 um²) rests in triode with no current and its drain at the supply. At gate rise it takes vbp down by 17 mV, and the split gate's divider (about 144 kohm against 3 pF, 0.45 us) keeps the header's drain moving for another microsecond. Every always-on copy in the tree (the tails' leg, the gain leg, the cascode leg and the input hold line) takes its gate from vbp, so vbn rises by 26 mV and the detectors' tails run at up to twice their current for a few hundred nanoseconds. All four detector outputs fall back together and need about 2.8 us to come within 1 mV.
- The tails' own turn-on still lifts vbn by 24 mV when the copies are kept apart from the header.
- The detector's output nodes carry the low-pass, the loads' gates and the preamp's 400 um² inputs at 1 uA each, so their last approach has a time constant of about 0.4 us, and every millivolt of tail disturbance costs time there.
- The ring of the gain stages at gate rise (period about 0.25 us) is a loop inside each stage. The cap between the sections hands the lower drain to the upper gate, and at a few MHz the mid node is no AC ground, so the upper device follows as a source follower. The loop gain is near 0.9 between the upper gate bias's high-pass (about 3 MHz) and the mid node's pole (about 80 MHz). A lower bias impedance on the upper gate ends the ring after about 0.2 us at no cost in gain (row four), but it was not the limit.

The row stays missed. The ways that these runs point to are a copy line for the always-on legs with the unit's own geometry (about 0.5 uA more in sleep), a tail line that takes the tails' kick away from vbn, the split-gate and upper-gate bias changes above, and a hold of the detector's plate until the output stage has settled, which needs a second enable from the sequencer.

## Fourth attempt

Of the edits above, the upper gate's bias at half the resistance with diodes of twice the width went into both gain stages, together with lower loads 1.35 times larger for the RF gain at the crossings (failure note "RF gain under 40 dB at the hot low-supply crossings"). `signoff sim signoff/wake.toml rfgain stability startup --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/signoff/v_rf` then gave settle_us 2.84, 3.02, 2.91 and 2.91 (tt, ss_hot, ss_cold, ff_hot), against 2.91, 3.11, 3.05 and 2.93 before, with the detector outputs still the slowest nodes. The ring is gone, and the row is still missed.

## Fifth attempt: met

A fifth round started again from the startup deck of the design above (`signoff sim signoff/wake.toml startup --corner tt --out build/signoff/s5_base` and `--corner ss_hot,ss_cold,ff_hot --out build/signoff/s5_base3`: settle_us 2.85, 3.04, 2.93 and 2.92), copied to scratch folders with the cells edited, run with ngspice and read with the bench's own post script, with vbn, vbp, vcas, vbgain, the tails' filter nodes and the header's filter node saved as well. None of the scratch folders is kept.

The saved lines showed three things. vbn rose 23 mV at gate rise and followed vbp's 16 mV dip back over about 1.5 us, so the detector tails ran high for that long. vcas followed vbp through its 225 kohm leg and settled with about a 1.1 us time constant, which moved the pairs' drains by 7 mV at 2 us. Then, once the tree was quiet, the RF gate's last approach at the slow corners came from the output stage's turn-on ringing through the plate (drain2 swings of 0.1 to 0.3 V up to 0.7 us).

| Scratch edit (cumulative where marked +) | settle_us tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| none | 2.85 | 3.04 | 2.93 | 2.92 |
| detector tails at 4 uA (twin one RF transistor, park level not moved) | 2.50 | | | |
| low-pass cut to 0.3 of its area | 2.59 | | | |
| 150 fF from EN to the header's filter node | 2.20 | | | |
| always-on copies on a second PMOS line (stacked unit diode at 0.5 uA) | 1.96 | | | |
| + 150 fF from EN | 1.95 | | | |
| + low-pass at half its area | 1.69 | 2.03 | 2.02 | 1.63 |
| + plate clamp released through 400 kohm and 2 pF | 1.15 | 1.51 | 1.72 | 1.51 |
| the same with 3 pF | 1.17 | 1.48 | 1.33 | 1.51 |
| the same without the 150 fF (2 pF clamp) | 1.73 | 1.60 | 1.80 | |
| the same with the low-pass kept at 3 pF (3 pF clamp) | 1.73 | 1.80 | 1.63 | |

The second line cost 0.3 dB of RF gain at tt, because the stacked leg's copies ran about 1% low (rfgain deck of `signoff sim signoff/wake.toml rfgain --corner tt`, edited the same way: 44.91 dB against 45.22 with the copies on the unit line), and that took the ff_hot_low crossing to 39.94 dB. Moving only the gain stages' copy back to the shared line kept the gain but left rf2 to rf4 settling to 2% only after 2.66 us at ss_cold. So the lines were swapped: the exact unit leg feeds the copies, and the stacked leg feeds the header alone, whose 150 uA then reads about 1.5% low (45.22 dB at tt with a 4 um clamp). That version gave settle_us 1.21, 1.52, 1.56 and 1.51.

What went into the design:
- `bias_tree`: the always-on copies (the tails' leg, the gain leg, the park and cascode leg, the input hold line) take vbpc from the unit leg; a second leg of two stacked unit diodes at 0.5 uA makes vbp for the input stage's header alone. Sleep current rises by 0.5 uA.
- `input_stage`: 150 fF from EN to the header's filter node returns the charge that the header's gate gives up at gate rise (vbpf 32 mV low at tt without it, within about 10 mV from ss_hot to ff_hot with it).
- `detector`: the MOS-C low-pass at 7u/14u, 1.5 pF each, for an output time constant of about 0.3 us instead of 0.4 us. The plan allows up to 3.5 pF.
- `gain_stage_out`: a 4u/0.13u clamp from the plate to vss whose gate follows DIS through 400 kohm and 3 pF, so the plate is held through the stage's turn-on ring and let go slowly between about 0.8 and 1.5 us.

`signoff sim signoff/wake.toml startup sleep --corner tt,ss_hot,ss_cold,ff_hot -j 4 --out build/signoff/s5_final` on the design as committed: settle_us 1.21, 1.52, 1.56 and 1.51 (tt, ss_hot, ss_cold, ff_hot), the gated nodes last at every corner but ff_hot (the outputs there); sleep 5.27, 5.16, 5.07 and 5.71 uA. The CI figures are in the README.

A fresh review of the change found that the clamp's gate charged through the same 400 kohm that releases it, so after a sleep of one cycle it sat at about half the supply at the slow corners and let go almost at once in the second and third windows of the chain's 0,1,0 sequence. A 0.5u/0.13u PMOS from vdd on EN now charges it within about 20 ns of turn-off. `make startup-gaps` (the startup bench after 1 and 2 us of sleep) gives the detector outputs within 1 mV after 0.64 to 2.14 us, where the same decks without the PMOS gave 1.93 us (tt, 1 us) and 2.03 us (ss_cold, 2 us). After such short sleeps the gain stages' outputs and VBDET still need 2.4 to 5.3 us and 2.4 to 3.1 us, because their lines still carry the last turn-off; the start-up row is defined after a full sleep, and the decode rows, whose windows follow 1 us gaps, decide every bit (design review, row 25).
