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

The RF gate is the node `gate` of the detector, probed as `v(xcore.xdet.gate)` in the benches.

## Sizes

| Cell | Device | Size | Reason |
|---|---|---|---|
| detector | RF transistor | 30u/5u | 150 um² for the offset budget |
| detector | DC transistor | 36u/8u | 288 um²; w/l 4.5 instead of 6 splits the 2 uA tail evenly at tt, because the kit's Vth falls with l (42u/7u gave a 0.90/1.32 uA split and 27 mV between the outputs) |
| detector | coupling cap | 45u × 45u MIM, 3.0 pF | keeps 1.6 dB of the drive against the gate's 0.6 pF |
| detector | gate bias resistor | rppd 0.5u × 12u, 7 bends, 51 kohm | with 3.6 pF the turn-on kick decays with 0.19 us |
| detector | source hold | 40u × 40u MIM, 2.4 pF | 70 ohm at 915 MHz |
| detector | tail | 8u/2u, 2 fingers, 2 uA, switch 2u/0.13u | two unit mirrors |
| detector | diode loads | 16u/12.5u | 200 um²; w/l 1.3 puts the outputs low enough for the preamp and leaves the pair 0.14 V of Vds at ss_cold |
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

## Operating points

Operating points of the core with en held high and the cascoded tree, from a DC sweep of the threshold source around 3 mV. The comparison is (dp − dn) − (rp − rn).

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

Window, one run per corner:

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
