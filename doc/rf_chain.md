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

M1 is itself the mirror that sets the stage current. Its gate is biased through an rppd tee from the stage's own filtered copy of `vbgain`. `vbgain` comes from an always-on leg of `bias_tree`: a 1 uA `vbpc` unit into one 1 um by 0.13 um NMOS finger on 200 kohm of rppd, with a wide long self-cascode above it that holds the finger's drain near 0.3 V. So `vbgain` is the finger's Vgs at 1 uA/um plus 0.2 V.

M1 copies the leg by width rather than by current density. It is built from 2 um fingers (10 um in `gain_stage`, 28 um in `gain_stage_out`) and runs at about 10 uA/um, so its Vgs is about 0.1 V above the leg's, and its degeneration resistor drops the remaining 0.09 V (0.9 kohm at 100 uA, 0.28 kohm at 300 uA). A copy at the leg's density would need a 100 um M1, whose gate would load the previous stage about ten times as much. Over the four corners the branch currents stay within 3.5% of their typical values (table under "Figures"). The resistor is bypassed by 9.6 pF (19 pF in the output stage).

The headroom of the lower section is set by the upper device, not by the supply. At the slow corners the upper gate sits within 12 mV of the rail, so the mid node is one upper Vgs below the rail, and M1 needs its drain about Vdsat above its source. We therefore build M2 from wide fingers (two 13 um fingers in `gain_stage`, four 18 um fingers in `gain_stage_out`). This kit's wide fingers have a lower threshold, and going from 5 um to 13 um fingers lifted the mid node by about 20 mV, which bought a larger lower load. The lower loads (1.62 and 0.55 kohm) are the largest that leave M1 60 mV out of triode at ss_cold.

The upper gate is fed from the switched rail through 39 kohm (31 kohm in the output stage) into two diode-connected 0.3 um NMOS of the upper device's length, so its bias is about two Vgs rather than a fraction of the supply. The divider's resistance appears across the lower section's load at RF, so it is kept high.

The input stage's PMOS gate is split from the NMOS gate by a 3 pF MIM cap and biased at 0.6 of the NMOS gate through a 600 kohm divider. With one gate node the pair needed Vgs plus Vsg, about 1.04 V at ss_cold, and its PMOS mirror header fell into triode. Now the pair needs about 0.3 V less, and the header stays saturated.

## Input match

At 915 MHz the input stage's gate node looks like about 0.7 kohm in parallel with 0.3 pF at tt. Most of that loss is Miller current through the inverter's gate-drain overlap. The 52 nH coil with its Q of 30 matches 50 ohm to about 2.3 kohm in parallel with 0.57 pF, so the DC block doubles as a capacitive tap. Its 0.57 pF in series with the gate node raises the input to about 1.7 kohm in parallel with 0.23 pF, and a 0.35 pF shunt at RFIN brings the total to resonance.

The shunt is a PMOS inversion capacitor rather than a MIM. Its gate is RFIN, and its source, drain and well are tied to vdd. RFIN sits at 0 V through the coil, so the whole supply holds the channel in strong inversion, and the capacitance moves by less than 0.1% between 1.08 and 1.32 V. The kit's RF model gives every PMOS instance a fixed gate resistance of 22 ohm, so one 90-finger device has a Q of only 23. We therefore use nine devices of ten 2 um fingers, with a Q of about 170. The gate leakage is about 3 nA at tt and 18 nA at ff_hot.

A MIM shunt cannot be centred well enough (failure note "The MIM shunt could not centre the match over the corners"). The -10 dB circle leaves the loop reactance about 35 ohm either way around resonance, and the band itself takes about 8 ohm of that. With a MIM shunt about three quarters of the input capacitance was MIM, and the 10% area corner moved the chip's reactance from -269 ohm (wcs) to -318 ohm (bcs) against the coil's 299 ohm. The oxide corner moves the PMOS by -3 to -4% at ss and +2.5% at ff. At the locked corners it partly cancels the MIM block's (slow transistors come with wcs passives), and the chip's reactance now stays between -288 and -313 ohm. With the block and the number of shunt devices chosen for the best ff_hot gain at a given worst return loss, ff_hot loses about 0.03 dB per dB of return loss from -10 to -12 dB and about 0.15 dB per dB from -12 to -13 dB. The chosen point is -12.9 dB worst, 0.18 dB below the ff_hot gain of the earlier MIM shunt at -9.6 dB.

Note that the shunt sets the centre of the match. 5% more shunt capacitance took the pre-layout chain to about -10.5 dB (10% more to -8.7 dB). The drawn stage adds 32 fF to RFIN, 24 fF of it to vdd, and with it the return loss improved at every corner (-21.4 / -16.5 / -18.9 / -19.2 dB at tt / ss_hot / ss_cold / ff_hot on the extracted chain, `build/signoff/x_rf`), so the nine shunt devices were kept. The match also depends on the first gain stage's input, so a change to that stage should be followed by a check of the block and the shunt.

The shunt returns its RF current to vdd. The benches use an ideal supply, so on silicon vdd must be decoupled to vss next to RFIN, and RFIN now sees a thin gate oxide, as the input device of an inductively matched amplifier does, so the pad needs its ESD protection.

## RF model and the transients

Every device that carries the carrier has the kit's RF model (`rfmode=1`) as a fixed parameter in the cells: the inverter, its footer and its shunt, and both sections of every gain stage. The sleep-hold switches, the upper-gate diodes and pull-down and the plate clamp stay on the quasi-static model. They are off or carry only bias current in the window, and the RF model on them moved the gain by less than 0.1 dB. signoff carries the schematic's `rfmode=1` onto the same devices of the extracted netlist (it reads a literal value only, so the cells no longer take a parameter for it), and on the drawn stages it also gives the RF model to the upper-gate diode whose gate is on gate2.

With the kit's RF model ngspice stopped the chain-level transients at turn-offs or crawled at ss_cold, whatever the integration (failure note "RF model stopped the chain's transients at turn-off"). Each RF stage therefore has a quasi-static twin, CELL_qs: the same drawing, which the stage's layout script writes under the twin's name, and the schematic that `make layout` writes from the stage's own with every `rfmode=1` set to 0. The twins are listed, checked and extracted like every other cell. The AC benches (rfgain, stability, gain_models and the model's noise deck) instantiate the stages, and the chain-level transients (chain, startup, sleep, power, turnon, power_blocks) instantiate the twins through `chain`.

The two models do not give the same gain, and the sign of the difference turned over once the stages were drawn. On the schematics, whose devices carry all their fingers in one instance, the quasi-static model gave 1.06 to 1.29 dB more than the RF model. On the extracted stages, where every finger is a device of its own with the layout's junctions and `pre_layout=0`, it gives about 4 dB less, in every section (`make gain-models`, `build/signoff/gain_models`, and the same bench in `build/signoff/x_rf`):

| Corner | RF model (dB) | quasi-static twins (dB) | difference (dB) |
|---|---|---|---|
| tt | 53.72 | 49.62 | -4.10 |
| ss_hot | 53.72 | 49.31 | -4.41 |
| ss_cold | 58.72 | 54.39 | -4.33 |
| ff_hot | 47.54 | 43.61 | -3.93 |

The kit selects a different model card for each `rfmode`, and we have not traced which of their parameters makes the difference on single fingers. The decode, start-up, sleep and power rows are therefore judged with about 4 dB less gain ahead of the detector than the gain row measures, so the twins do not flatter them. `make gain-models` runs in `make test`, and its deck fails when the two gains are within 0.5 dB of each other, because that would mean that the simulated netlists carry one model for both.

| Cell | Ports |
|---|---|
| input_stage | vdd vss in out en enb vbp dis vhold1 gate fb |
| gain_stage | vdd vss in out en enb vbgain dis vhold |
| gain_stage_out | vdd vss in out en enb vbgain dis vhold |
| bias_tree | vdd vss iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 |

The input stage's feedback resistor ends on its own pin, fb, beside the inverter's gate node, gate, and every level above joins the two (the chain level on `gin`, with 0.1 fF of estimated join). The stability bench opens the loop there and measures the loop gain of the drawn stage by double injection, with the source network in front and the rest of the extracted chain behind it. The overlap capacitance of the inverter and the coupling across the cell stay closed in that measurement, so the bench also prints how far the closed stage's gain peaks above its in-band value between 10 MHz and 10 GHz (`input_peaking_db`). A unit test reads every netlist that instantiates the stage and fails if one leaves gate and fb apart, except the stability bench.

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

The MIM caps are connected with the top plate first and the Metal5 bottom plate second, so the coupling caps have their bottom plate on the gate side, and the pre-layout bench puts their plates' parasitics there.

## Sleep and gate rise

Each coupling plate must either keep its window level through sleep or come back from its turn-on kick well inside the 2 us start-up budget.

- The input stage's output (stage 1's coupling plate) is tied in sleep to `vhold1`. In the tree a 1 um NMOS finger at 0.2 uA under 0.65 Mohm gives that line the inverter's gate level plus the 35 mV that the split-gate divider puts across the feedback resistor. A footer switch under the input NMOS keeps the stage from drawing on the held output, and the divider's lower end opens in sleep.
- The two `gain_stage` outputs and the output stage's internal output `drain2` are tied in sleep to `vhold`, vdd less about 0.35 V. In the tree a 0.2 uA sink of four long NMOS on vbn pulls a 1.7 Mohm replica resistor, and a PMOS follower drives the line, so the sleeping stages' switch leakage (about 0.1 uA at ff_hot) lifts it by only about 20 mV. It sits within 17 mV of the stage outputs' window level at the four corners. Each stage also opens its upper-gate divider and pulls the upper gate to vss, and a footer under R_s opens the branch, so that the upper device's leakage cannot drag the line down.
- At gate rise each coupling cap moves C_in times the remaining step of its plate into its stage's bias filter. The gain leg takes such a charge back with a time constant of 3 to 5 us, so each stage's filter has 5 pF, which holds the charge locally, and the coupling caps are sized for the 2 um mirror fingers (failure note "Re-sized gain stages started in 3.5 us at ss_cold").
- `gain_stage_out` drives its output plate through 7.8 pF, and the plate rests at vss through 12.6 kohm in sleep and in the window, and through a clamp for the first 0.8 to 1.5 us after gate rise. The detector's coupling cap therefore sees no DC step, and the stage's own settling reaches the detector only as a derivative with a 100 ns time constant. The clamp is a 4u/0.13u NMOS whose gate follows DIS through 400 kohm and 3 pF, and a 0.5u PMOS on EN re-arms it within about 20 ns of turn-off.

The mid nodes still discharge in sleep, and the upper gates recharge through the divider at gate rise.

## Figures

Gain, return loss and phase margin with the RF model and the extracted core, and the same bench on the pre-layout chain (`--at prelayout=1`: 20% more gate capacitance on every RF device of the stages, gate to source, and each coupling MIM's bottom-plate parasitic on its gate side, 148 to 177 fF in all), from `signoff sim signoff/wake.toml rfgain stability --corner tt,ss_hot,ss_cold,ff_hot -j 4 --out build/signoff/f_rf` and `make prelayout` (`build/signoff/prelayout` and `build/signoff/prelayout_crossings`):

| Corner | gain_min_db | s11_max_db | gain_min_db, pre-layout | s11_max_db, pre-layout | pm_min_deg | chain supply (uA) |
|---|---|---|---|---|---|---|
| tt | 53.53 | -16.6 | 49.66 | -17.1 | 92.5 | 705 |
| ss_hot | 53.83 | -14.4 | 49.63 | -17.6 | 92.6 | 669 |
| ss_cold | 58.58 | -14.5 | 54.37 | -15.7 | 91.1 | 650 |
| ff_hot | 47.45 | -20.4 | 43.93 | -19.1 | 93.0 | 786 |
| ff_hot_low | 44.75 | -20.6 | 41.22 | -19.6 | 93.1 | |
| ss_hot_bcs | 47.44 | -12.9 | 43.89 | -14.2 | 92.3 | |
| ss_cold_bcs | 52.23 | -15.0 | 48.67 | -17.0 | 90.8 | |
| ff_hot_wcs | 54.06 | -14.6 | 49.86 | -13.6 | 93.2 | |

The phase margins at the crossings come from `signoff sim signoff/crossings/crossings.toml rfgain stability --corner ff_hot_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs`. Drawing the stages must therefore cost no more than about 4 dB at the locked corners and 3.7 dB at the crossings, and the pre-layout chain leaves 0.9 dB above the 43 dB aim at ff_hot and 0.2 dB above the 41 dB aim at ff_hot_low.

Each section's gain at 902 MHz (928 MHz is within 0.2 dB), plain and pre-layout, in dB. This is the budget per node for the drawn stages. The lower sections are weak at the fast corners, where the fast passives shrink their loads, and their loads are fixed by M1's headroom at the slow corners.

| Corner | network | input | stage 1 lower | stage 1 upper | stage 2 lower | stage 2 upper | out lower | out upper |
|---|---|---|---|---|---|---|---|---|
| tt | 14.6, 15.0 | 11.8, 11.1 | 2.3, 1.6 | 9.0, 8.6 | 2.4, 1.9 | 7.1, 6.4 | 3.1, 2.8 | 3.9, 3.2 |
| ss_hot | 14.3, 14.8 | 12.1, 11.3 | 2.4, 1.6 | 9.1, 8.6 | 2.5, 1.9 | 7.1, 6.3 | 3.2, 2.8 | 3.9, 3.2 |
| ss_cold | 14.1, 14.5 | 12.6, 11.9 | 2.8, 2.1 | 10.1, 9.7 | 3.1, 2.5 | 8.0, 7.1 | 3.7, 3.3 | 5.0, 4.2 |
| ff_hot | 15.2, 15.6 | 10.7, 10.0 | 1.3, 0.8 | 8.1, 7.8 | 1.4, 0.9 | 6.4, 5.7 | 2.1, 1.8 | 2.8, 2.2 |
| ff_hot_low | 15.2, 15.6 | 10.6, 9.9 | 1.0, 0.4 | 7.6, 7.3 | 1.1, 0.6 | 6.0, 5.2 | 1.7, 1.4 | 2.3, 1.7 |

"out upper" runs from the output stage's lower drain to the detector's RF gate, through the output coupling and the detector's own coupling cap.

The gain leg copies into the stages within about 1% over the locked corners: 100.8 / 303.4 uA at tt, 99.5 / 300.1 at ss_hot, 99.0 / 298.3 at ss_cold and 100.0 / 300.2 at ff_hot (gain_stage / gain_stage_out, from an `op` of the decks of `build/signoff/f_rf`). At the crossings the resistor corner moves the copy more, from 90 uA at ss_cold_bcs and ss_hot_bcs to 109 uA at ff_hot_wcs (the plain decks of `build/signoff/prelayout_crossings`). The lowest margin to saturation at the locked corners is 61 mV for M1 and 50 mV for M2, both at ss_hot.

## The gain the decode rows see

The decode rows run the whole chain with the stages' quasi-static twins, which give 3.93 to 4.41 dB less small-signal gain than the RF model of the gain row ("RF model and the transients"). At -60 dBm the chain is no longer small-signal. The turn-on bench on the drawn chain (`make turnon`, `build/signoff/turnon`, tree on; datasheet, "Turn-on") reads the carrier's amplitude at the detector's RF gate 5.3 us after the gate rise: 72.9 mV at ss_hot, which is 47.3 dB over 316 uV, 2.1 dB under the twins' small-signal gain of 49.31 dB and 6.5 dB under the gain row's 53.72 dB. The tree-on runs at tt and ss_cold did not finish within signoff's time limit a run, so they give no amplitude, and no run at lower levels was made on the drawn chain.

In the same run the chain's preamp output 5 ns before the 5.5 us strobe is +123.7 mV with the carrier and -20.6 mV without, a step of 144.3 mV. The window row is judged at 31.6 mV on the RF gate, where the window bench gives a preamp step of 32.4 mV at ss_hot ("Detector and comparator core", Results, the CI run of commit b3bd113). So at -60 dBm the drawn chain decides at ss_hot with 2.3 times the window row's gate amplitude and about 4.5 times its preamp step. The window bench was not run at the chain's 72.9 mV, so whether the core alone gives the chain's step at that amplitude was not checked on the drawn chain.

## Mismatch

The whole chain at ss_hot and ss_cold with the kit's mismatch libraries, five fixed seeds (`signoff sim signoff/wake.toml rfgain --corner ss_hot,ss_cold --schematic --samples 5 -j 2 --out build/signoff/f_mc`; currents and margins from an `op` of each sample's deck). Margins are Vds - Vdsat, the lowest of the three stages:

| Seed | ss_hot currents (uA) | ss_hot M1, M2 margin (mV) | ss_cold currents (uA) | ss_cold M1, M2 margin (mV) | gain ss_hot, ss_cold (dB) |
|---|---|---|---|---|---|
| nominal | 99.5, 99.5, 300.1 | 61, 50 | 99.0, 99.0, 298.3 | 64, 97 | 55.1, 59.9 |
| 1 | 101.6, 101.3, 297.2 | 43, 50 | 101.6, 101.4, 297.1 | 45, 95 | 55.2, 60.1 |
| 2 | 98.4, 94.5, 289.5 | 58, 63 | 97.6, 93.5, 286.4 | 64, 110 | 54.7, 59.3 |
| 3 | 102.4, 100.7, 317.7 | 42, 26 | 103.2, 101.5, 320.4 | 36, 67 | 55.8, 60.8 |
| 4 | 94.5, 95.8, 285.7 | 73, 64 | 94.3, 95.4, 284.4 | 76, 110 | 54.2, 59.0 |
| 5 | 92.6, 90.8, 266.6 | 91, 73 | 90.2, 88.1, 258.3 | 100, 126 | 53.3, 57.5 |

The three stages move together, because most of the spread comes from the shared gain leg, and the current sigma is about 5%. Every device is saturated in every seed. The gains are those of the schematic core, about 1.3 dB above the extracted one. The seeds draw afresh whenever a cell gains or loses devices, so these are not the samples of earlier tables.

## Start-up

The start-up bench after a full sleep on the drawn chain, with the stages' quasi-static twins as in every chain-level transient (the CI run of commit b3bd113):

| Corner | settle_us | gated_us | gate_us | output_us |
|---|---|---|---|---|
| tt | 1.28 | 1.24 | 0.60 | 1.28 |
| ss_hot | 1.51 | 1.39 | 0.67 | 1.51 |
| ss_cold | 1.41 | 1.33 | 0.69 | 1.41 |
| ff_hot | 1.57 | 1.27 | 1.05 | 1.57 |

The slowest group at every corner is now the detector outputs' approach to 1 mV, and the gated group (the stages' rails, coupling plates and lower drains) follows within 0.3 us. The RF gate comes within 0.3 mV of VBDET well before either.

After a shorter sleep the previous window's turn-off has not died away, and the RF gate and VBDET are the last to come within 0.3 mV. The start-up bench on the drawn chain after 1 to 500 us of sleep instead of 994 (`make startup-gaps`, `build/signoff/startup_gaps`, on commit b62c640 with the kit's drivers as schematics), settle_us in us:

| Sleep (us) | 1 | 2 | 3 | 5 | 10 | 20 | 30 | 40 | 50 | 100 | 200 | 500 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.31 | 2.87 | 3.03 | 2.98 | 2.45 | 1.21 | 1.23 | 1.25 | 1.27 | 1.28 | 1.29 | 1.29 |
| ss_hot | 2.30 | 3.14 | 3.38 | 3.39 | 2.84 | 1.35 | 1.41 | 1.47 | 1.49 | 1.51 | 1.51 | 1.52 |
| ss_cold | 1.49 | 2.09 | 2.22 | 2.10 | 1.40 | 1.31 | 1.35 | 1.37 | 1.38 | 1.39 | 1.39 | 1.41 |
| ff_hot | 2.56 | 3.17 | 3.36 | 3.38 | 2.96 | 1.94 | 1.60 | 1.58 | 1.57 | 1.57 | 1.56 | 1.57 |

The figure holds at every corner from 20 us of sleep, at ff_hot by 60 ns, and with 0.4 us of margin from 30 us, so the datasheet gives 30 cycles as the smallest SLEEP_LEN for which it holds. The make target exits 1, because the rows' check misses at the short sleeps, which is what the sweep is for. The decode rows' windows follow 1 us gaps and decide every bit at every corner nevertheless.

## Sleep current

The whole chain sleeps at 3.87, 3.81, 3.67 and 4.44 uA at tt, ss_hot, ss_cold and ff_hot (same run). The tree takes almost all of it: the copy line 0.47 uA, the input stage's header line 0.5 uA, the tails' line 1 uA, the gain leg 1 uA, `vhold` 0.3 uA, `vhold1` 0.2 uA, the cascode line 0.23 uA and the park line 0.15 uA, and the reference's own 1 uA is IREF, which the row leaves out. The sleeping stages' switches and the shunt's gate add the rest, about 0.6 uA at ff_hot.

## Open points

- The pre-layout chain keeps only 0.2 dB above the 41 dB aim at ff_hot_low.
- The shunt now sets the centre of the match, and the pre-layout bench does not load it.
- The worst mismatch seed leaves M2 26 mV and M1 36 mV out of triode.
- `vhold` recovers from its gate-rise kick to 2% in 1.35 to 1.54 us at tt, ss_cold and ff_hot, slower than the 1 us that the lines feeding gated mirrors keep (scratch copy of the startup deck with the tree's lines saved, not kept). It is disconnected from the stages in the window and needs only to be back before turn-off, and it is within 1 mV by 2.6 us.
