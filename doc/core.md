# Detector and comparator core

The core decides one bit per window. The detector turns the carrier at its RF gate into a DC shift of its differential output, the replica produces the same shift for the threshold V(VTHR) − V(VBDET), the preamp subtracts the two, and the StrongARM latch resolves the sign at the strobe. `core` (in `spice/core.spice`) holds the detector, the replica, the preamp, the latch and estimated wire loads. It is not a listed cell, so the benches include it.

| Port | Meaning |
|---|---|
| rf | last gain stage output, AC coupled to the RF gate |
| vbdet, vthr | detector gate bias and threshold input of the replica |
| vbn | NMOS mirror bias from the tree |
| en, enb, dis | window gate, its complement, and output discharge |
| smp | latch clock, high to evaluate |
| q, qb | decision, q = 1 for carrier present |
| vpark | park level of the detector outputs in sleep, from the tree |
| vcas | gate of the detector cascodes, from the tree |

The RF gate is the node `gate` of the detector, probed as `v(xcore.xdet.gate)` in the benches.

## Sleep state

VBDET is the threshold's reference and the RF gate's bias, and it recovers from a disturbance with a time constant of about 1.7 us through the tree's 1 uA leg. Whatever charge the devices on VBDET hold differently in sleep and in the window comes back at every gate rise, so the sleep state is chosen to leave that charge unchanged. About 17 fC (1 mV on VBDET) is what still settles to 0.3 mV within the 2 us start-up budget.

In sleep the tails and the load switches are open and DIS pulls the four detector outputs to `vpark` instead of vss. With no current anywhere, the cascodes, the pair's drains and its source all settle at vpark, and the pair sits at zero Vds with VBDET on its gates. The tree's park leg puts vpark about 50 mV above the pair's window source (53 mV at ss_cold and tt). A channel at zero Vds that is 50 mV above its window source holds about the same inversion charge as the saturated channel in the window, so the gates' charge hardly moves at gate rise. The first build discharged the outputs to vss, which inverted the channels fully and returned about 3 pC (failure note "VBDET moves by 0.2 V at gate rise").

The cascodes keep the pair's drains about 0.1 V above vpark in the window at every corner (0.15 V before the cascodes needed room at ss_cold). Without them the drains follow the outputs from vpark up to 0.55 V (ss_cold) or 0.91 V (ff_hot), and the pair's gate-drain overlap returns up to 50 fC (failure note "Drain overlap kicks VBDET after the park fix"). The cascodes' own charge lands on `vcas`, which has 2.1 pF of its own and needs no 0.3 mV accuracy.

The park leg is apart from the vbdet leg because at every turn-off the outputs dump about 10 pC into vpark, and because the load switches' leakage (about 5 nA each at ff_hot) flows into it through the whole sleep. On the vbdet leg these shifted VBDET by 0.6 mV between sleep and window at ff_hot. There is no path from vdd to vpark in sleep except leakage.

The preamp's inputs sit on the detector outputs, not on VBDET, so their gate charge is not part of this budget. The preamp's outputs are still discharged to vss.

| Corner | VBDET (V) | Source in window (V) | vpark (V) | Pair Vds (V) | VBDET up, down at gate rise (mV) | VBDET to 0.3 mV (us) | RF gate to 0.3 mV of VBDET (us) | Outputs to 1 mV (us) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.492 | 0.281 | 0.335 | 0.19 | 0.77, 1.54 | 1.02 | 0.60 | 1.58 |
| tt | 0.377 | 0.224 | 0.277 | 0.20 | 1.24, 1.44 | 0.54 | 0.58 | 1.30 |

These come from `signoff sim signoff/wake.toml core_startup --corner CORNER`, the core and the tree alone with the last gain stage held at 0.55 V through 500 ohm, one window, 100 us of sleep and a gate rise at 107 us. Scratch runs of the same circuit before the devices took their final names gave 0.3 to 1.0 us for VBDET and at most 0.64 us for the RF gate at ss_hot and ff_hot too (outputs at most 1.78 us, at ss_hot); those two corners have not been run with the bench itself.

## Device models

The RF transistor has `rfmode=1`, the kit's RF model. Detector and replica are the same cell, so the replica's RF transistor uses it too, which keeps the pair matched. No other core device carries the carrier.

The layout draws the RF transistor with the kit's plain nmos PCell. Extraction writes every MOS device as `sg13_lv_nmos` or `sg13_lv_pmos` and adds `rfmode=1` to a device whose gate net is the gate of an `rfmode=1` device in the schematic (signoff's conversion of Magic's netlist for the kit's models). The extracted RF transistor and its replica therefore simulate with the RF model too, as long as their gate nets keep their names. Had the rfnmos PCell been drawn, it would be simulated as `sg13_lv_nmos` with `rfmode=1` as well, finger by finger. No extracted netlist of the core exists yet, so this was read from how signoff writes them and not seen in a run.

## Sizes

| Cell | Device | Size | Reason |
|---|---|---|---|
| detector | RF transistor | 30u/5u, rfmode=1 | 150 um² for the offset budget |
| detector | DC transistor | 36u/8u | 288 um²; w/l 4.5 instead of 6 splits the 2 uA tail evenly at tt, because the kit's Vth falls with l (42u/7u gave a 0.90/1.32 uA split and 27 mV between the outputs) |
| detector | coupling cap | 45u × 45u MIM, 3.0 pF | keeps 1.6 dB of the drive against the gate's 0.6 pF |
| detector | gate bias resistor | rppd 0.5u × 12u, 7 bends, 51 kohm | with 3.6 pF the turn-on kick decays with 0.19 us |
| detector | source hold | 40u × 40u MIM, 2.4 pF | 70 ohm at 915 MHz |
| detector | tail | 8u/2u, 2 fingers, 2 uA, switch 2u/0.13u | two unit mirrors |
| detector | cascodes | 10u/1u, two | hold the pair's drains about 0.15 V above vpark; weak inversion at 1 uA, same as the tree's cascode diode |
| detector | diode loads | 16u/12.5u | 200 um²; w/l 1.3 puts the outputs low enough for the preamp |
| detector | discharge switches | 0.5u/1u, to vpark | long and narrow to keep their leakage off the outputs |
| detector | load switches | 4u/0.13u | |
| detector | low-pass | NMOS MOS-C 14u/14u, 3.0 pF | inverted at every window level |
| preamp | inputs | 100u/4u, four | 400 um² each, weak inversion at 2.5 uA |
| preamp | tails | 20u/2u, 5 fingers, two | 5 uA per pair |
| preamp | loads | rppd 0.5u × 13u, 9 bends, 69 kohm | largest drop that keeps the inputs in saturation at ff_hot |
| preamp | kickback hold | 36u × 36u MIM, 2 pF, per output | see below |
| strongarm | input pair | 32u/2u | 64 um² each |
| strongarm | tail | 2u/0.5u | slow enough for about 1 ns of integration |
| strongarm | integration caps | 20u × 20u MIM, 0.6 pF | see below |
| strongarm | cross-coupled pairs | 4u/0.5u | fast regeneration |
| strongarm | output buffers and NAND latch | minimum devices | see below |

Every gated stage has its own rppd and MIM filter on vbn (51 kohm, 0.6 pF).

The tree's part for the core:

| Leg | Device | Size | Reason |
|---|---|---|---|
| vbdet | PMOS mirror | 4u/1u | 1 uA |
| vbdet | twin | 30u/5u, m=2 | two RF transistors at 1 uA, so the pair's source sits about UT·ln 2 below the twin's |
| vbdet | diode | 4u/2u | the tail's headroom; puts the pair's source at 0.22 V at tt and 0.28 V at ss_cold |
| vbdet | isolation and decoupling | rppd 2 kohm, MIM 2 × 3.75 pF | |
| park | PMOS mirror | 4u/1u | 1 uA |
| park | cascode diode | 10u/1u | sets vcas one cascode Vgs above the drains' target |
| park | resistors | rppd 0.5u × 19u, 8 bends (about 95 kohm), and 0.5u × 70u (about 40 kohm) | 0.1 V from vpark to the drains' target, so the cascodes stay saturated at ss_cold, and vpark about 50 mV above the pair's source |
| park | diode | 4u/2u | copy of the vbdet leg's diode |
| park | vcas decoupling | MIM 50u × 50u, 2.1 pF | holds vcas against the cascodes' kick |

The park leg adds 1 uA to the sleep current.

## Operating points

Operating points of the first build (before the park leg, the cascodes and the lower VBDET) with en held high, from a DC sweep of the threshold source around 3 mV. VBDET is now about 0.13 V lower at every corner, and the detector outputs are where they were. The comparison is (dp − dn) − (rp − rn).

| Corner | vbdet (V) | detector out (V) | pair Vds (V) | preamp out (V) | preamp input Vds (V) | replica gain | preamp gain |
|---|---|---|---|---|---|---|---|
| tt | 0.519 | 0.72 | 0.37 | 0.76 | 0.19 | 2.16 | 4.63 |
| ss_cold | 0.626 | 0.54 | 0.14 | 0.67 | 0.30 | 2.21 | 4.99 |
| ss_hot | 0.547 | 0.57 | 0.19 | 0.63 | 0.20 | 2.05 | 4.18 |
| ff_hot | 0.394 | 0.91 | 0.60 | 0.88 | 0.09 | 1.93 | 2.53 |

Window currents at tt are 2.17 uA per detector tail and 6.1 uA per preamp tail (12.2 uA in the preamp, against the 10 uA planned, because the mirrors sit at a higher Vds than the reference diode).

The preamp gain is short of 5 at every corner except ss_cold. Its room is set by the detector's output level, which follows vdd, against the pair's source, which follows vbdet. The preamp's inputs need about 0.1 V of Vds, so the load drop is at most Vsg(load) + Vgs(preamp) − 0.1 V. At ff_hot that is about 0.45 V, and at 70 C a gain of 5 needs at least 0.42 V even in deep weak inversion. Longer loads (rppd 16u and more) push the ff_hot inputs into triode, where the gain falls below 1. The tree's vbdet leg stacks the twin over a 1u/3u diode of about 0.42 V, far more than the 2 uA tail needs (about 0.15 V). A lower vbdet (a wider diode in the tree) would let the detector loads take a larger Vsg and give the preamp the 0.1 to 0.15 V it lacks. With a gain of 4.2 the latch's 1.5 mV adds 0.36 mV at the detector input instead of 0.30 mV.

## Latch

The first StrongARM (8u/0.13u tail, 8u/1u cross-coupled pairs, SR latch on its outputs) decided wrongly by up to 20 mV in the core. Three effects were found and fixed:

- The 1 pF input gates dump their channel charge onto the inputs at the strobe. On the preamp's bare outputs that kick was 280 mV, drove the preamp's inputs out of saturation and shorted its outputs together. The 2 pF hold caps on the preamp outputs cut the kick to about 140 mV and keep two thirds of the differential signal.
- The same channel charge, taken from the small nodex and nodey, lifted them to 1.9 V (clamped by the junctions). The 0.6 pF integration caps hold them near vdd and slow the integration, which also helps the latch's gain before regeneration.
- The NAND latch loaded outn and outp unequally depending on its state, and with both outputs dipping to about 0.45 V at once this gave a history-dependent offset of several mV. Two inverters per side now drive the NAND pair, so both outputs see the same load at every strobe.

With these fixes the latch alone resolves ±0.3 mV at an input common mode of 0.55 and 0.78 V at tt and ss_cold, and the core resolves a threshold 0.3 mV either side of its trip point.

## Benches

`benches/window.sp` drives the core through 500 ohm at 0.55 V. The source sags 0.45 V during sleep and steps back over 20 ns at gate rise, so the RF gate's turn-on kick is included. The drive amplitude comes from an .ac at the window operating point, set for 31.6 mV peak at the RF gate. One carrier run and one quiet run are each strobed at 1.5, 2.5, 3.5, 4.5, 5.0 and 5.5 us after gate rise, and the latch outputs are read 0.15 us after each strobe. A decision counts only if q and qb are within 10% of the rails. A third quiet run strobed only at 5.5 us shows what the earlier strobes leave on the preamp outputs (`strobe_disturb_mv`, the largest change of the preamp's differential output just before a strobe). It was 0.72 mV at tt against about 20 mV of signal at the latch input, so reusing one run for all strobes does not change a decision. `.param fullsleep=1` starts the window after 994 us asleep. In that case the carrier's time step comes from the truncation error control only.

`benches/offset.sp` keeps the core in its window state. The trip point comes from a ramp of V(VTHR) − V(VBDET) from 5 mV to −5 mV over 80 strobes 0.5 us apart (0.125 mV per strobe), taken halfway between the last strobe that decides 0 and the first that decides 1. A matched core trips at 0. The step is the settled shift of (dp − dn) − (rp − rn) caused by the carrier, averaged over 2.3 to 2.4 us with the carrier on from 0.2 us, divided by the replica's gain from a DC sweep of the threshold source. Both figures are referred to the detector input.

## Results

After the park fix, `signoff sim signoff/wake.toml window -j 2 --corner tt,ss_hot`:

| Corner | window_us | gate_mv | dec_carrier_5p5 | dec_quiet_5p5 | strobe_disturb_mv | preamp_step_mv |
|---|---|---|---|---|---|---|
| tt | 2.5 | 31.37 | 1 | 0 | 0.67 | 55.5 |
| ss_hot | 2.5 | 31.33 | 1 | 0 | 0.63 | 42.9 |

Offset after the park fix, nominal, `signoff sim signoff/wake.toml offset --corner ss_hot --samples 0`: step 4.82 mV (4.41 before), preamp gain 4.18, gate 31.31 mV, offset −0.19 mV (the ramp's quantization). The step grew because the pair's source is now about 0.23 V instead of 0.40 V above the substrate, and the RF model is in. The run took 158 s of CPU.

Five mismatch samples, `signoff sim signoff/wake.toml offset -j 2 --corner ss_hot --samples 5` (16.8 CPU minutes, about 200 s a sample):

| Sample | offset_mv | step_mv | offset_per_step | replica_gain | preamp_gain | latch_step_mv |
|---|---|---|---|---|---|---|
| 1 | −0.31 | 4.82 | −0.065 | 2.07 | 4.19 | 41.8 |
| 2 | −0.56 | 4.78 | −0.118 | 2.09 | 4.25 | 42.3 |
| 3 | +0.31 | 4.79 | +0.065 | 2.08 | 4.23 | 42.1 |
| 4 | −0.31 | 4.81 | −0.065 | 2.07 | 4.15 | 41.3 |
| 5 | no trip point | | | 2.08 | 4.14 | |

In sample 5 the latch never rose after 2.5 us, so the bench found no trip point. This has not been looked into. Four samples say nothing firm about sigma (0.078 of the step from these four). The estimate from the kit's Pelgrom coefficients (3.9 and 2.2 mV·um) at ss_hot is 0.63 mV, or 0.13 of the 4.8 mV step: RF transistors 0.45 mV, DC transistors 0.33 mV, loads 0.15 mV (through a replica gain of 2.1), preamp 0.19 mV, latch 0.17 mV (1.5 mV through 4.18 and 2.1). The design target of 0.85 × 0.1666 of the step is 0.68 mV.

At ff_hot, `signoff sim signoff/wake.toml offset --corner ff_hot --samples 0`: step 4.77 mV, preamp gain 2.25 (2.53 in the first build), replica gain 1.86, gate 31.31 mV, offset −0.19 mV. The preamp gain at tt and ss_cold was not measured after the fix. The preamp gain is still short of 5 at ss_hot: the cascodes take about 0.1 V of the headroom that a lower VBDET would have given the detector loads, so the detector outputs (and the preamp's room) are where they were.

The whole chain, `signoff sim signoff/wake.toml startup --corner tt`, gave 12.0 us (gate_us 12, gated_us 7.2, output_us 9.3), with the RF stages as they were on the same day. There the last gain stage's output moves from 0.91 V in sleep through 1.19 and 0.58 V and is still drifting at 0.85 V 12 us after gate rise, and that swing reaches the RF gate and VBDET through the 3 pF coupling cap (±0.17 V on the RF gate at first, VBDET down by 46 mV). The core's own share is in the start-up table above.

First build, one run per corner:

| Corner | window_us | gate_mv | dec_carrier_5p5 | dec_quiet_5p5 | strobe_disturb_mv | CPU |
|---|---|---|---|---|---|---|
| tt | 2.5 | 31.68 | 1 | 0 | 0.72 | 314 s |
| ss_hot | 2.5 | 31.62 | 1 | 0 | 0.66 | 311 s |
| ss_cold | 1.5 | 31.62 | 1 | 0 | 0.94 | 398 s |
| ff_hot | 2.5 | 31.49 | 1 | 0 | 4.73 | 370 s |

The command is `signoff sim signoff/wake.toml window --corner CORNER`. At ff_hot the earlier strobes leave 4.7 mV on the preamp's output, which is no longer small against the signal there (the preamp gain is 2.5). The decisions at 5.5 us were still right, but the multi-strobe shortcut is only shown to be harmless at tt and the slow corners. The run with `fullsleep=1` has not been made yet.

Offset at ss_hot, `signoff sim signoff/wake.toml offset --corner ss_hot --samples 2`:

| Sample | offset_mv | step_mv | offset_per_step | gate_mv | preamp_gain |
|---|---|---|---|---|---|
| nominal (`--samples 0`) | −0.19 | 4.41 | −0.042 | 31.60 | 4.18 |
| two mismatch samples | −0.94 and −0.69 | 4.35 and 4.44 | −0.216 and −0.155 | 31.5 to 31.6 | 4.19 to 4.23 |

The nominal offset is the ramp's quantization and lag (one strobe is 0.125 mV). A sample takes about 165 s of CPU, about 45 s for the ramp and the rest for the 2.2 us carrier run. The step settles slowly because the preamp's 400 um² inputs load the detector outputs, and the average at 2.0 us (`step_2p0_mv`) is within 1% of the one at 2.4 us.

The measured step at ss_hot is 4.4 mV, not the 5.7 mV of the offset budget in "essa-wake architecture" (Budgets), so one sixth of it is 0.73 mV. Both samples above are near or above that, so the 40-sample row is at risk with the present budget of 0.8 mV. The step is the weak-inversion rectification of the RF transistor, and n is higher than 1.43 here (the pair's source sits at 0.4 V above the substrate).

From the rf port at 915 MHz the core looks like 0.37 pF at tt and 0.38 pF at ss_hot (an .ac at the window operating point), which is the 3 pF coupling cap in series with about 0.42 pF at the gate. The gate sees 0.88 of the rf port's voltage.

After an operating point the NAND latch sits at its metastable point (q = qb = 0.59 V) and draws about 30 uA until the first strobe resolves it. Benches that take the idle current from a transient should strobe once first.
