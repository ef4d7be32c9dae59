# RF gain chain

The chain between RFIN and the detector's RF gate is the input stage (a shunt-feedback inverter), two `gain_stage` cells and one `gain_stage_out`. The three gain stages are current-reused stages: one branch current flows from the switched rail through an upper rppd load, an upper NMOS, a mid node bypassed by a MIM cap, a lower rppd load, the lower NMOS and its degeneration resistor to vss. The mid node is an AC ground, so the branch current serves two common-source sections in series. The lower drain is AC-coupled into the upper gate, and the output is the upper drain.

```
rail --R_up--+-- out                  in --C_in--+-- gate1 --R_tee-- vbf --R_f-- vbgain
             |                                   |
           M2 (gate2) <--C_cc-- drain1         M1 (mirror, 2 um fingers)
             |                    |              |
            mid ----- R_low ------+           source1 --R_s--(footer)-- vss
            (MIM)                                |
                                               C_s (MIM to vss)
```

## Bias

M1 is itself the mirror that sets the stage current. Its gate is biased through an rppd tee from the stage's own filtered copy of `vbgain`. `vbgain` comes from an always-on leg of `bias_tree`: a 1 uA `vbpc` unit into one 1 um by 0.13 um NMOS finger on 195 kohm of rppd, with a wide long self-cascode above it that holds the finger's drain near 0.3 V. So `vbgain` is the finger's Vgs at 1 uA/um plus 0.2 V.

M1 copies the leg by width rather than by current density. It is built from 2 um fingers (10 um in `gain_stage`, 28 um in `gain_stage_out`) and runs at about 10 uA/um, so its Vgs is about 0.1 V above the leg's, and its degeneration resistor drops the remaining 0.09 V (0.9 kohm at 100 uA, 0.28 kohm at 300 uA). A copy at the leg's density would need a 100 um M1, whose gate would load the previous stage about ten times as much. Over the four corners the branch currents stay within 3.5% of their typical values (table under "Figures"). The resistor is bypassed by 9.6 pF (19 pF in the output stage).

The headroom of the lower section is set by the upper device, not by the supply. At the slow corners the upper gate sits within 12 mV of the rail, so the mid node is one upper Vgs below the rail, and M1 needs its drain about Vdsat above its source. We therefore build M2 from wide fingers (two 13 um fingers in `gain_stage`, four 18 um fingers in `gain_stage_out`). This kit's wide fingers have a lower threshold, and going from 5 um to 13 um fingers lifted the mid node by about 20 mV, which bought a larger lower load. The lower loads (1.62 and 0.55 kohm) are the largest that leave M1 60 mV out of triode at ss_cold.

The upper gate is fed from the switched rail through 39 kohm (31 kohm in the output stage) into two diode-connected 0.3 um NMOS of the upper device's length, so its bias is about two Vgs rather than a fraction of the supply. The divider's resistance appears across the lower section's load at RF, so it is kept high.

The input stage's PMOS gate is split from the NMOS gate by a 3 pF MIM cap and biased at 0.6 of the NMOS gate through a 600 kohm divider. With one gate node the pair needed Vgs plus Vsg, about 1.04 V at ss_cold, and its PMOS mirror header fell into triode. Now the pair needs about 0.3 V less, and the header stays saturated.

## Input match

At 915 MHz the input stage's gate node looks like about 0.7 kohm in parallel with 0.3 pF at tt. Most of that loss is Miller current through the inverter's gate-drain overlap. The 52 nH coil with its Q of 30 matches 50 ohm to about 2.3 kohm in parallel with 0.57 pF, so the DC block doubles as a capacitive tap. Its 0.57 pF in series with the gate node raises the input to about 1.7 kohm in parallel with 0.23 pF, and a 0.35 pF shunt at RFIN brings the total to resonance.

The shunt is a PMOS inversion capacitor rather than a MIM. Its gate is RFIN, and its source, drain and well are tied to vdd. RFIN sits at 0 V through the coil, so the channel is held in strong inversion by the whole supply, and the capacitance moves by less than 0.1% between 1.08 and 1.32 V. The kit's RF model gives every PMOS instance a fixed gate resistance of 22 ohm, so one 90-finger device has a Q of only 23. We therefore use nine devices of ten 2 um fingers, with a Q of about 170. The gate leakage is about 3 nA at tt and 18 nA at ff_hot.

A MIM shunt cannot be centred well enough. The -10 dB circle leaves the loop reactance about ±35 ohm around resonance, and the band itself takes about ±8 ohm of that. With a MIM shunt about three quarters of the input capacitance was MIM, and the 10% area corner moved the chip's reactance from -269 ohm (wcs) to -318 ohm (bcs) against the coil's 299 ohm. No pair of MIM values did better than -10.3 dB over the four corners and four crossings. The oxide corner moves the PMOS by -3 to -4% at ss and +2.5% at ff. At the locked corners it partly cancels the MIM's (slow transistors come with wcs passives), and at the crossings it adds to the block's share only. The chip's reactance now stays between -288 and -313 ohm.

Lowering the match's Q does not widen it. Each of these, with the best MIM pair for it, left the worst return loss between -8.6 and -10.3 dB: a resistor from the gate to ground (0.5 to 3 kohm) or at RFIN (2 to 5 kohm), which cost 0.8 to 4.2 dB of gain at ff_hot, and a feedback resistor of 26, 11 or 3 kohm instead of 47 kohm, which cost 0.1, 0.8 and 4.8 dB. The bandwidth is set by the coil's 299 ohm against the 100 ohm of the loop, and none of these changes the capacitance spread that detunes it.

Return loss costs little gain with the PMOS shunt. With the block and the number of shunt devices chosen for the best ff_hot gain at a given worst return loss, plain and pre-layout together, ff_hot loses about 0.03 dB per dB from -10 to -12 dB and about 0.15 dB per dB from -12 to -13 dB. The chosen point is -12.9 dB, 0.18 dB below the ff_hot gain of the earlier MIM shunt at -9.6 dB.

| Corner | gain_min_db | s11_max_db | gain_min_db, pre-layout | s11_max_db, pre-layout | pm_min_deg |
|---|---|---|---|---|---|
| tt | 53.5 | -16.6 | 49.8 | -16.1 | 92.5 |
| ss_hot | 53.8 | -14.4 | 49.8 | -17.9 | 92.6 |
| ss_cold | 58.6 | -14.5 | 54.5 | -15.0 | 91.1 |
| ff_hot | 47.5 | -20.4 | 44.1 | -17.7 | 93.0 |
| ff_hot_low | 44.7 | -20.6 | 41.4 | -18.1 | 93.1 |
| ss_hot_bcs | 47.4 | -12.9 | 44.1 | -15.0 | 92.3 |
| ss_cold_bcs | 52.2 | -15.0 | 48.8 | -18.1 | 90.8 |
| ff_hot_wcs | 54.1 | -14.6 | 50.0 | -12.9 | 93.2 |

The locked corners come from `signoff sim signoff/wake.toml rfgain stability --corner tt,ss_hot,ss_cold,ff_hot -j 3`, the crossings from the same benches in `signoff/crossings/crossings.toml`, and the pre-layout columns from rfgain with `--at prelayout=1`, all with the extracted core and the gain stages as they stand. The match was centred between the plain and the pre-layout chain.

Note that the shunt now sets the centre of the match. The pre-layout bench adds gate capacitance to the inverter but not to the shunt, and 5% more shunt capacitance takes the pre-layout chain to -10.5 dB (10% more to -8.7 dB). Once the stage is drawn, the number of shunt devices must be set again from the extracted capacitance of the shunt and its wiring to RFIN. The match also depends on the first gain stage's input, so a change to that stage should be followed by a check of the block and the shunt.

The shunt returns its RF current to vdd. The benches use an ideal supply, so on silicon vdd must be decoupled to vss next to RFIN.

The shunt carries the carrier, so it takes the RF model. With it the start-up bench at ff_hot stops with 'timestep too small' 1.1 ns after the first gate rise under Gear integration, although RFIN moves by only ±21 mV there. The same deck runs through with the shunt on the quasi-static model or with the MIM shunt, and it still stops with 0.3 and 0.5 um shunt devices or with nine separate instances, so the RF model's non-quasi-static channel of the shunt is what trips the solver. With trapezoidal integration the bench runs, and start-up and sleep current are where they were before the change:

| Corner | settle_us | gated_us | gate_us | output_us | i_sleep_ua |
|---|---|---|---|---|---|
| tt | 1.20 | 1.20 | 1.20 | 0.98 | 3.87 |
| ss_hot | 1.58 | 1.36 | 1.58 | 1.26 | 3.81 |
| ss_cold | 1.29 | 1.29 | 1.11 | 1.19 | 3.67 |
| ff_hot | 1.67 (trapezoidal) | 1.23 | 1.57 | 1.67 | 4.44 |

These come from `signoff sim signoff/wake.toml startup --corner tt,ss_hot,ss_cold,ff_hot -j 3` and the same for `sleep`, with ff_hot's start-up run again from a copy of `signoff/wake.toml` whose `[spice]` options set `method=trap`. The shunt's gate leakage adds about 18 nA to the sleep current at ff_hot.

## Ports

Every device that carries the carrier uses the kit's RF model (`rfmode=1`), in the AC benches and in the chain-level transients alike. The sleep-hold switches, the upper-gate diodes and pull-down and the plate clamp stay on the quasi-static model. They are off or carry only bias current in the window, and the RF model on them moved the gain by less than 0.1 dB. With the RF model on these switches, the startup transient stopped with 'timestep too small' at turn-off (tt, ff_hot).

| Cell | Ports |
|---|---|
| input_stage | vdd vss in out en enb vbp dis vhold1 |
| gain_stage | vdd vss in out en enb vbgain dis vhold |
| gain_stage_out | vdd vss in out en enb vbgain dis vhold |
| bias_tree | vdd vss iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 |

## Sizes

| Device | gain_stage | gain_stage_out | Reason |
|---|---|---|---|
| M1 (lower, mirror) | 10/0.13 um, 5 fingers | 28/0.13 um, 14 fingers | 2 um fingers at about 10 uA/um |
| R_s (degeneration) | 0.90 kohm | 0.28 kohm | 100 and 300 uA at tt against the leg |
| C_s (source bypass) | 9.6 pF | 19 pF | |
| M2 (upper) | 26/0.13 um, 2 fingers | 72/0.13 um, 4 fingers | wide fingers lift the mid node |
| R_low | 1.62 kohm | 0.55 kohm | M1 60 mV out of triode at ss_cold |
| R_up | 3.26 kohm | 1.08 kohm | M2 about 60 mV out of triode at ss_hot |
| C_in (input coupling) | 0.73 pF | 1.45 pF | 15 to 20 times M1's gate with the RF model |
| bias filter at vbf | 21.6 kohm, 5 pF | 21.6 kohm, 5 pF | holds the gate-rise charge step (see below) |
| tee to the gate | 52 kohm | 52 kohm | |
| C_cc (lower drain to upper gate) | 3.0 pF | 5.4 pF | |
| upper-gate divider | 39 kohm | 31 kohm | |
| mid bypass | 9.6 pF | 9.6 pF | 18 ohm at 915 MHz |
| output coupling C_x, R_x | none | 7.8 pF, 12.6 kohm to vss | see below |
| rail switch | PMOS 40 um | PMOS 120 um | about 6 mV |
| footer under R_s | NMOS 40 um | NMOS 120 um | opens the branch in sleep |
| sleep hold of the output | switches to `vhold` | switches to `vhold` on `drain2` | vhold is vdd less about 0.35 V |

The MIM caps are connected with the top plate first and the Metal5 bottom plate second, so the coupling caps have their bottom plate on the gate side.

## Sleep and gate rise

Each coupling plate must either keep its window level through sleep or come back from its turn-on kick well inside the 2 us start-up budget. The gain leg with its degeneration recovers from a charge kick with a time constant of about 2 us, so the plates that feed the stages' tees are held, and the detector's plate is decoupled.

- The input stage's output (stage 1's coupling plate) is tied in sleep to `vhold1`, a 0.56 uA line in which one 0.15 um finger runs at the input NMOS's current density. A footer switch under the input NMOS keeps the stage from drawing on the held output, and the divider's lower end opens in sleep.
- The two `gain_stage` outputs are tied in sleep to `vhold`, vdd less 0.25 uA through 1.39 Mohm, which is close to the window level of the stage outputs. Each stage also opens its upper-gate divider and pulls the upper gate to vss, and a footer under R_s opens the branch, so that the upper device's leakage cannot drag the line down (at ff_hot it leaks about 50 nA).
- `vhold` tracks the stage outputs only roughly. At ss_cold it sits about 50 mV above their window level, and at gate rise each coupling cap then moves C_in times that step into its stage's bias filter. The gain leg takes such a charge back with a time constant of 3 to 5 us at ss_cold (about 0.4 Mohm against about 10 pF of line), and with a 0.6 pF filter cap the charge spread over the whole line, so every stage current crept for several us. Each stage's filter now has 5 pF, which holds the charge locally and makes the remaining drift slow enough to stay inside the 2% band. Smaller coupling caps, sized for the 2 um M1 fingers, also cut the charge.
- `gain_stage_out` drives its output plate through 7.8 pF, and the plate rests at vss through 12.6 kohm in sleep and in the window, and through a clamp for the first 0.8 to 1.5 us after gate rise (see "Start-up" below). The detector's coupling cap therefore sees no DC step, and the stage's own settling reaches the detector only as a derivative with a 100 ns time constant. This costs 0.3 dB of gain. The stage's internal output `drain2` sits at the same window level as the `gain_stage` outputs, so it is held at `vhold` in sleep too, and a footer opens its branch in sleep as in `gain_stage`. `drain2` is the node that the start-up bench follows as rf4.

The mid nodes still discharge in sleep, and the upper gates recharge through the divider at gate rise. The stage outputs reach 2% of their final values 0.2 to 0.7 us after gate rise (table under "Start-up").

## Figures

Gain, return loss and supply current in the window, with the extracted core, from the CI run of commit fab7d14 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21) (`rfgain` and `stability` of `signoff/wake.toml`, the RF stages with the RF model):

| Corner | gain_min_db | s11_max_db | pm_min_deg | Chain supply current (uA) |
|---|---|---|---|---|
| tt | 45.2 | -12.9 | 89.1 | 668 |
| ss_hot | 42.2 | -11.8 | 88.6 | 598 |
| ss_cold | 45.9 | -10.7 | 82.5 | 579 |
| ff_hot | 43.1 | -11.0 | 94.1 | 797 |

The table above predates the stages' resizing for the RF model. With the stages as they are now, on the schematic core (`signoff sim signoff/wake.toml rfgain --corner tt,ss_hot,ss_cold,ff_hot -j 2 --schematic --out build/signoff/k_rf_sch`), gains at 902 MHz in dB (928 MHz is within 0.2 dB; "out" runs from rf3 to the detector's gate):

| Corner | gain_min_db | network | input | stage 1 (lower, upper) | stage 2 (lower, upper) | out (lower, upper) |
|---|---|---|---|---|---|---|
| tt | 54.2 | 11.6 | 14.6 | 11.2 (2.3, 9.0) | 9.5 (2.4, 7.1) | 8.2 (3.0, 5.2) |
| ss_hot | 53.9 | 11.5 | 14.5 | 11.3 (2.3, 9.0) | 9.5 (2.5, 7.0) | 8.2 (3.0, 5.2) |
| ss_cold | 59.2 | 11.0 | 15.2 | 13.0 (2.8, 10.1) | 11.1 (3.1, 8.0) | 10.0 (3.6, 6.4) |
| ff_hot | 48.3 | 12.2 | 13.7 | 9.4 (1.3, 8.1) | 7.8 (1.4, 6.4) | 6.0 (2.0, 4.0) |

The same bench with the extracted core (`--out build/signoff/k2_rf`, without `--schematic`) gives 52.9, 52.6, 57.9 and 47.0 dB, and the four crossings (`signoff sim signoff/crossings/crossings.toml rfgain stability --corner ff_hot_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs -j 2 --out build/signoff/k_cross`) give 44.3, 46.4, 52.0 and 53.1 dB, with a phase margin of at least 89.5 deg. The lower sections are weak at ff_hot, where the fast passives shrink their loads. Their loads are fixed by M1's headroom at the slow corners, so ff_hot is the corner with the least gain. The return loss (a stretch row) moved from -7.1 to -6.3 dB at ss_cold, because the first stage's smaller gate raises the input stage's gain.

Window currents of the stages (`op` of the same decks; the footer and rail switch carry the same current):

| Corner | gain_stage (uA) | gain_stage_out (uA) | chain supply (uA) |
|---|---|---|---|
| tt | 100.2 | 301.3 | 704 |
| ss_hot | 96.7 | 291.5 | 656 |
| ss_cold | 99.3 | 299.4 | 657 |
| ff_hot | 98.7 | 296.4 | 781 |

At the crossings the resistor corner moves the copy more: 88 uA at ss_hot_bcs and 107 uA at ff_hot_wcs.

Before the resizing, the specification's 40 dB was met at every corner and at the four crossings, but the design target of 43 dB was missed at ss_hot (42.2 dB). The input stage's header line reads about 1.5% low since the tree's second line (failure note "Chain start-up missed 2 us"), which costs about 0.05 dB (scratch copies of the rfgain deck of `signoff sim signoff/wake.toml rfgain --corner tt`, not kept: 45.27 dB with the header on the unit line, 45.22 dB on its own line, both with the 4 um plate clamp). With the stages of the first rebuild (lower loads 2.0 and 0.74 kohm, a 40 um upper device) the extracted core gave 43.7, 41.5, 45.5 and 41.0 dB and the schematic core 45.7, 43.5, 47.6 and 42.9 dB (scratch copies of the bench in `build/gain2`): the extracted detector loads the output stage more. Only the input stage has a feedback loop, so the stability bench opens that loop alone.

## Mismatch

The whole chain at ss_hot and ss_cold with the kit's mismatch libraries, seeds 1 to 5 (`signoff sim signoff/wake.toml rfgain --corner ss_hot --schematic --samples 5 -j 2 --out build/signoff/k_mc_ss_hot`, and the same at ss_cold into `k_mc_ss_cold`; currents and margins from an `op` of each deck). Margins are Vds - Vdsat, the lowest of the three stages:

| Seed | ss_hot currents (uA) | ss_hot M1, M2 margin (mV) | ss_cold currents (uA) | ss_cold M1, M2 margin (mV) | gain ss_hot, ss_cold (dB) |
|---|---|---|---|---|---|
| nominal | 96.7, 96.7, 291.5 | 73, 59 | 99.3, 99.3, 299.4 | 62, 96 | 53.9, 59.2 |
| 1 | 88.9, 89.2, 267.5 | 103, 79 | 89.7, 90.3, 270.6 | 99, 122 | 52.1, 57.2 |
| 2 | 102.1, 100.2, 306.3 | 50, 42 | 105.7, 103.7, 317.5 | 37, 74 | 54.9, 60.2 |
| 3 | 103.8, 105.0, 318.2 | 39, 27 | 108.8, 109.9, 333.3 | 18, 58 | 55.2, 60.4 |
| 4 | 98.2, 99.8, 299.3 | 52, 49 | 100.5, 102.4, 306.6 | 44, 88 | 54.5, 59.6 |
| 5 | 93.1, 94.9, 274.4 | 77, 70 | 95.3, 97.2, 281.2 | 68, 107 | 53.2, 58.4 |

The three stages move together, because most of the spread comes from the shared gain leg (its finger and its PMOS unit), and the current sigma is about 6%. Seed 3 draws 10% more current than nominal, and at ss_cold it leaves M1 only 18 to 28 mV out of triode. Every device is saturated in every seed.

## Start-up

The start-up bench after a full sleep (`signoff sim signoff/wake.toml startup --corner tt,ss_cold -j 2 --out build/signoff/k2_su`, and ss_hot, ff_hot into `k2_su2`):

| Corner | settle_us | gated_us | gate_us | output_us | slowest stage output (us) |
|---|---|---|---|---|---|
| tt | 1.22 | 1.20 | 1.22 | 0.58 | 0.40 |
| ss_hot | 1.84 | 1.34 | 1.84 | 1.22 | |
| ss_cold | 1.32 | 1.30 | 1.32 | 1.12 | 0.68 |
| ff_hot | 1.51 | 1.23 | 0.89 | 1.51 | |

The gated group's slowest node is now the input stage's rail, and the stage outputs settle within 0.7 us. At ss_hot the figure is VBDET's own return to 0.3 mV of its final value after the detector pair's turn-on. It did not move when `vbgain` was made ideal or the plate clamp was doubled in scratch runs. Before the stages' filters were enlarged, the gated group took 3.47 us at ss_cold (see "Sleep and gate rise").

A sleep of one cycle (`--at sleep_us=1`) gives 1.36 us at ss_cold and 2.51 us at ff_hot, against 2.61 us for the stages before the resizing at ff_hot. The row is judged after a full sleep.

The plate clamp of `gain_stage_out` holds the plate to vss through the stages' turn-on with a 4u/0.13u NMOS whose gate follows DIS through 400 kohm and 3 pF, so it lets go slowly between about 0.8 and 1.5 us after gate rise and is off in the window.

## Sleep current

The whole chain sleeps at 5.07 to 5.71 uA over the four corners (the CI run of commit fab7d14 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21), `sleep` bench). The RF chain's share is the gain leg (1 uA), `vhold` (about 0.25 uA), `vhold1` (0.58 uA) and switch leakage. The tree's reference leg, vbpc leg, vbn leg and park leg take 1 uA each, the input stage's header line vbp 0.5 uA, and the reference's own 1 uA is IREF, which the row leaves out.

## Open points

- The start-up bench at ff_hot needs trapezoidal integration with the RF model on the input match's PMOS shunt (see "Input match").
- At ff_hot the schematic gain is 48.3 dB and the extracted core gives 47.0 dB, with little left for drawing the stages.
- The worst mismatch seed leaves M1 about 20 mV out of triode at ss_cold.
- `vhold` is about 50 mV above the stage outputs' window level at ss_cold and 25 mV below at tt. A hold line that follows the gain leg would remove most of the gate-rise charge step.
