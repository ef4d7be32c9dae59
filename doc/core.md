# Detector and comparator core

The core decides one bit per window. The detector turns the carrier at its RF gate into a DC shift of its differential output, the replica produces the same shift for the threshold V(VTHR) − V(VBDET), the preamp subtracts the two, and the StrongARM latch resolves the sign at the strobe. `core` (in `spice/core.spice`) holds the detector, the replica, the preamp and the latch. It is drawn by `layout/core.py` (see "Core layout"), and it is the listed cell of both configurations, so every bench that includes it simulates its extracted netlist unless it is run with `--schematic`.

| Port | Meaning |
|---|---|
| rf | the last gain stage's output plate, AC coupled to the RF gate |
| vbdet, vthr | detector gate bias and threshold input of the replica |
| vbn | NMOS mirror bias from the tree |
| en, enb, dis | window gate, its complement, and output discharge |
| smp | latch clock, high to evaluate |
| q, qb | decision, q = 1 for carrier present |
| vpark | park level of the detector outputs in sleep, from the tree |
| vcas | gate of the detector cascodes, from the tree |

The RF gate is the node `gate` of the detector. Benches that instantiate the core themselves probe it as `v(xcore.xdet.gate)`, which signoff maps onto the extracted netlist. Benches that reach the core through `chain` must use the extracted name, `xip.xcore.xdet_gate`.

## Sleep state

VBDET is the threshold's reference and the RF gate's bias, and it recovers from a disturbance with a time constant of about 1 us. Whatever charge the devices on VBDET hold differently in sleep and in the window comes back at every gate rise, so we choose the sleep state to leave that charge unchanged. About 17 fC (1 mV on VBDET) is what still settles to 0.3 mV within the 2 us start-up budget.

In sleep the tails and the load switches are open and DIS pulls the four detector outputs to `vpark` instead of vss. With no current anywhere, the cascodes, the pair's drains and its source all settle at vpark, and the pair sits at zero Vds with VBDET on its gates. The tree puts vpark 30 to 35 mV above the pair's window source. A weak-inversion channel at zero Vds that is n·UT·ln 2 (about 25 mV) above its window source holds about the same charge as the saturated channel in the window, so the gates' charge hardly moves at gate rise. The first build discharged the outputs to vss, which inverted the channels fully and returned about 3 pC ("VBDET moves by 0.2 V at gate rise" in doc/failures).

The cascodes keep the pair's drains about 0.1 V above vpark in the window at every corner. Without them the drains follow the outputs from vpark up to 0.55 V (ss_cold) or 0.91 V (ff_hot), and the pair's gate-drain overlap returns up to 50 fC ("Drain overlap kicks VBDET"). The cascodes' own charge lands on `vcas`, which has 2.1 pF of its own and needs no 0.3 mV accuracy.

The park leg is kept apart from VBDET, because at every turn-off the outputs dump about 10 pC into vpark, and the load switches' leakage flows into it through the whole sleep.

VBDET itself is the top of the reference stack: IREF flows through the twin (two RF transistors) and the unit NMOS diode below it, and nothing else sets that stack. When VBDET was a PMOS copy of vbp, every header and tail that switches at gate rise moved it by several mV ("VBDET followed the gated stages' kicks on vbp and vbn").

The preamp's inputs sit on the detector outputs, not on VBDET, so their gate charge is not part of this budget. The preamp's outputs are still discharged to vss.

Start-up of the core and the tree alone, with the last gain stage replaced by a quiet 500 ohm source, one window, 100 us of sleep and a gate rise at 107 us (`signoff sim signoff/wake.toml core_startup --corner tt,ss_hot,ss_cold,ff_hot --schematic --out build/signoff/coord_cs_final`):

| Corner | vpark above window source (mV) | VBDET up, down at gate rise (mV) | VBDET to 0.3 mV (us) | RF gate to 0.3 mV of VBDET (us) | Outputs to 1 mV (us) |
|---|---|---|---|---|---|
| tt | 33.8 | 2.8, 1.6 | 1.40 | 0.20 | 1.22 |
| ss_hot | 35.4 | 2.6, 1.3 | 1.43 | 0.25 | 1.05 |
| ss_cold | 30.3 | 2.3, 1.2 | 1.10 | 0.21 | 1.20 |
| ff_hot | 35.3 | 3.4, 1.5 | 1.23 | 0.19 | 1.49 |

The bench now leaves its settling figures to `benches/measure.py`, the startup bench's post script (`gate_us` for VBDET and the RF gate together, `output_us` for the outputs); a run with it at tt and ff_hot (`--out build/signoff/coord_cs_post`) gave the same 1.40 and 1.22 us, and 1.23 and 1.49 us.

The core figures above were made with the first low-pass of 3.0 pF per output; the table was not run again after it was halved. In the whole chain the start-up row was missed until the tree's copies got a line apart from the input stage's header, the low-pass was halved and the last stage's plate got a clamp through its turn-on (failure note "Chain start-up missed 2 us").

## Device models

The RF transistor has `rfmode=1`, the kit's RF model. Detector and replica are the same cell, so the replica's RF transistor uses it too, which keeps the pair matched. No other core device carries the carrier.

The layout draws the RF transistor with the kit's plain nmos PCell, split into two units for the common-centroid array. In the netlist that signoff simulates for the drawn core (for example `build/signoff/coord_window_tt/spec/window/tt/cells.spice`), both units of the detector's and of the replica's RF transistor are `sg13_lv_nmos` with `rfmode=1`, so the extracted core simulates the RF model on exactly the devices that have it in the schematic. Every other device is a plain `sg13_lv_nmos` or `sg13_lv_pmos` with its drawn junction areas.

## Sizes

| Cell | Device | Size | Reason |
|---|---|---|---|
| detector | RF transistor | 30u/5u, rfmode=1 | 150 um² for the offset budget |
| detector | DC transistor | 36u/8u | 288 um²; w/l 4.5 instead of 6 splits the 2 uA tail evenly at tt, because the kit's Vth falls with l |
| detector | coupling cap | 45u × 45u MIM, 3.0 pF | keeps 1.6 dB of the drive against the gate's 0.6 pF |
| detector | gate bias resistor | rppd 0.5u × 12u, 7 bends, 51 kohm | with 3.6 pF the turn-on kick decays with 0.19 us |
| detector | source hold | 40u × 40u MIM, 2.4 pF | 70 ohm at 915 MHz |
| detector | tail | 8u/2u, 2 fingers, 2 uA, switch 2u/0.13u | two unit mirrors |
| detector | cascodes | 10u/1u, two | hold the pair's drains about 0.1 V above vpark |
| detector | diode loads | 16u/12.5u | 200 um²; w/l 1.3 puts the outputs low enough for the preamp |
| detector | load switches | 4u/0.13u | |
| detector | low-pass | NMOS MOS-C 7u/14u, 1.5 pF | inverted at every window level; with the loads' gates and the preamp's inputs the outputs carry about 6 pF, for a time constant near 0.3 us at gate rise (3 pF here gave 0.4 us and missed the start-up budget) |
| detector | discharge switches | 0.5u/1u, to vpark | long and narrow to keep their leakage off the outputs |
| preamp | inputs | 40u/10u, four | 400 um² each; w/l 4 keeps them saturated at ff_hot |
| preamp | tails | 20u/2u, 5 fingers, two | 5 uA per pair |
| preamp | loads | rppd 0.5u × 13u, 9 bends, 69 kohm | |
| preamp | kickback hold | 36u × 36u MIM, 2 pF, per output | see "Latch" |
| strongarm | input pair | 32u/2u | 64 um² each |
| strongarm | tail | 2u/0.5u | slow enough for about 1 ns of integration |
| strongarm | integration caps | 20u × 20u MIM, 0.6 pF | see "Latch" |
| strongarm | cross-coupled pairs | 8u/1u | 8 um² each, which sets the latch's offset to about 1 mV |
| strongarm | output buffers and NAND latch | minimum devices | see "Latch" |

Every gated stage has its own rppd and MIM filter on vbn (51 kohm, 0.6 pF).

The tree's part for the core:

| Leg | Device | Size | Reason |
|---|---|---|---|
| reference | twin | 30u/5u, m=2 | two RF transistors at 1 uA, so the pair's source sits about UT·ln 2 below the twin's |
| reference | unit diode | 4u/2u | the tail's headroom; the unit of every NMOS mirror |
| reference | isolation and decoupling | rppd 2 kohm, MIM 3.75 pF on VBDET, 0.6 pF on the reference node | a second 3.75 pF plate halved the kick and doubled the recovery |
| park | PMOS mirror | 4u/1u | 1 uA |
| park | cascode diode | 10u/1u | sets vcas one cascode Vgs above the drains' target |
| park | resistors | rppd 0.5u × 19u, 8 bends, and 0.5u × 26u | 0.1 V from vpark to the drains' target, and vpark about 30 mV above the pair's source |
| park | diode | 4u/2u | copy of the reference's unit diode |
| park | vcas decoupling | MIM 50u × 50u, 2.1 pF | holds vcas against the cascodes' kick |

## Preamp gain

The plan asked for a preamp gain of at least 5. The four-input preamp's load drop is 2·A·n·UT plus what the inputs' own output conductance costs, about 0.52 V for A = 5 at 70 C, and its room is the detector loads' Vsg plus the inputs' Vgs less a saturation margin. That room follows the thresholds, which are lowest at ff_hot, and at w/l 25 the inputs sat in triode there with a gain of 2.25. At w/l 4 the inputs keep 22 to 40 mV of margin at ff_hot, and the gain is 3.6 (tt), 3.3 (ss_hot), 3.9 (ss_cold) and 3.1 (ff_hot). We gave the latch's share of the offset its room by halving the latch's own offset instead: its cross-coupled pairs went from 2 to 8 um², and the latch alone went from 1.47 to 0.96 mV of sigma at ss_hot (20 samples each, scratch decks in `build/core2`). At the detector input that is 0.96 mV over a preamp gain of 3.3 and a replica gain of 2.0, or 0.15 mV, the share that 1.5 mV through a gain of 5 would have given.

## Latch

The first StrongARM decided wrongly by up to 20 mV in the core. Three effects were found and fixed ("StrongARM decided wrongly by up to 20 mV"):

- The 1 pF input gates dump their channel charge onto the inputs at the strobe. On the preamp's bare outputs that kick was 280 mV and shorted the preamp's outputs together. The 2 pF hold caps on the preamp outputs cut it to about 140 mV.
- The same channel charge lifted nodex and nodey to 1.9 V. The 0.6 pF integration caps hold them near vdd and slow the integration, which also helps the latch's gain before regeneration.
- The NAND latch loaded outn and outp unequally with its state. Two inverters per side now drive the NAND pair.

After an operating point the NAND latch sits at its metastable point and draws about 30 uA until the first strobe resolves it. Benches that take the idle current from a transient should strobe once first.

## Benches

`benches/window.sp` drives the core as the output stage does: the carrier behind the stage's 1.25 kohm load, through its 7.8 pF output coupling, onto a plate that rests at vss through 12.6 kohm. The plate therefore takes no step at gate rise, as in the chain, where the output stage's plate is also clamped to vss through the stages' turn-on. The first source was 500 ohm at 0.55 V that sagged 0.45 V during sleep and stepped back at gate rise, which was the harder case: it gave a window of 2.5 us at every corner where the present source gives 1.5 us (table below). The drive amplitude comes from an .ac at the window operating point, set for 31.6 mV peak at the RF gate (or `gate_mv`). One carrier run and one quiet run are each strobed at 1.5, 2.5, 3.5, 4.5, 5.0 and 5.5 us after gate rise, and the latch outputs are read 0.15 us after each strobe. A decision counts only if q and qb are within 10% of the rails. A third quiet run strobed only at 5.5 us shows what the earlier strobes leave on the preamp outputs (`strobe_disturb_mv`).

`benches/offset.sp` measures the offset as the sequencer uses the core, with the same source. Each sample first takes the replica's and the preamp's gains from a DC sweep of the threshold, and the drive level from an .ac. The trip point is found by bisection of the threshold between +4 and −4 mV, seven tries, each a gate rise after 994 us of sleep with one strobe at 5.5 us (0.06 mV resolution against an offset sigma of about 0.6 mV). The step is the carrier's settled shift of (dp − dn) − (rp − rn) against the sweep's quiet level at 3 mV, divided by the replica's gain. The carrier run starts at the quiet operating point and stops at 1.12 us. From about 0.5 us the comparison settles on a single time constant of about 0.5 us, so the post script (`benches/measure.py offset`) takes the means over 0.5 to 0.6, 0.75 to 0.85 and 1.0 to 1.1 us and adds the rest of their geometric series (Aitken's extrapolation). On two samples at ss_hot these windows gave the step within 0.07% of the earlier windows at 0.8, 1.1 and 1.4 us on a 1.52 us run. Both figures are referred to the detector input, and `offset_per_step` is their ratio. The carrier run is most of a sample's time, so the shorter run and the seven tries took two samples from 5 min 9 s to 3 min 55 s of CPU, run side by side (`build/signoff/off_fast2` and a scratch copy of the earlier deck).

The carrier runs of the offset and window benches use trapezoidal integration at 12 points a carrier period. Gear, which the configuration uses elsewhere, damps the carrier by about 1% at 25 points a period and so reads the step low: on the nominal sample at ss_hot the step over 2.2 us read 4.55, 4.61, 4.75 and 4.84 mV with gear at 12, 16, 25 and 50 points a period, and 4.76 and 4.80 mV with trapezoidal integration at 12 and 16 points. Trapezoidal integration at 12 points took 97 s of CPU against 220 s for gear at 25. The quiet runs and the trip search keep gear, and the chain bench keeps it too, because the chain stopped with 'timestep too small' at ff_hot under trapezoidal integration. With both changes one offset sample takes about 105 s of CPU on the extracted core at ss_hot (`signoff sim signoff/wake.toml offset --corner ss_hot --samples 8 -j 2`, 15.5 CPU minutes for eight samples), and one window run about 5 minutes against 10 before.

`benches/offset_steady.sp` keeps the older measurement for comparison: the core held in its window state and a threshold ramp from 5 to −5 mV under a strobe every 0.5 us. `make offset-inuse` runs both on the same five seeds at ss_hot, and `make offset-ffhot` runs the offset bench for ten samples at ff_hot, where the preamp's gain is lowest.

## Offset in use against the steady trip point

The first comparison, on the schematic core before the preamp and latch changes (`make offset-inuse` with the in-use bisection as a bench of its own, 9 tries; `build/signoff/offset_inuse`):

| Seed | in use (mV) | steady (mV) | difference (mV) |
|---|---|---|---|
| 1 | −0.09 | −0.31 | 0.22 |
| 2 | −0.36 | −0.56 | 0.20 |
| 3 | +0.52 | +0.31 | 0.21 |
| 4 | −0.11 | −0.31 | 0.20 |
| 5 | +0.13 | no trip point ('timestep too small' during the ramp) | |

The in-use trip points sit about 0.2 mV above the steady ones, against a sigma of about 0.33 mV from these samples, so the difference is more than a fifth of the sigma. The offset bench therefore measures the in-use trip point. The in-use bench is also faster (about 17 s for its nine runs, against 45 s for the ramp) and did not stop where the ramp did.

## Results

Window, the CI run of commit b3bd113 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-22) (`window` bench of `signoff/core.toml`, with the output stage's present source and the drawn tree; the CI run of commit 090e55f, with the tree as a schematic, gave the same windows and preamp steps within 0.1 mV):

| Corner | window_us | gate_mv | preamp_step_mv at 5.5 us | 5.5 us decisions (carrier, quiet) |
|---|---|---|---|---|
| tt | 1.5 | 31.40 | 42.5 | 1, 0 |
| ss_hot | 1.5 | 31.36 | 32.4 | 1, 0 |
| ss_cold | 1.5 | 31.40 | 50.5 | 1, 0 |
| ff_hot | 1.5 | 31.35 | 30.2 | 1, 0 |

With the earlier source, which sagged 0.45 V in sleep and stepped back at gate rise, the CI run of commit fab7d14 gave 2.5 us at every corner with the same core. The gate amplitude is read from the transient's peaks at 12 points a carrier period, which reads up to 3% under the 31.6 mV that the .ac sets.

Offset at ss_hot, 40 fixed-seed samples on the extracted core and tree, same run: sigma of offset_per_step 0.127 against 0.1666. The offset in mV has a sigma of 0.61 mV and a mean of +0.32 mV, and the step ranges from 4.58 to 4.94 mV. These are not the samples of earlier runs: the tree's devices are part of the offset bench, and the leaner tree and then its drawing changed them (0.128 with a mean of +0.47 mV with the tree as a schematic, in the CI run of commit 090e55f; 0.156 in the CI run of commit fab7d14).

At ff_hot, where the preamp's gain is lowest, `make offset-ffhot` (10 samples on the extracted core, `build/signoff/offset_ffhot`) gave a sigma of offset_per_step of 0.134 (0.64 mV), with the step at 4.67 to 4.78 mV and the preamp gain at 3.07 to 3.18, so the latch's larger share there does not show. The earlier run of that target gave 0.133. On the final core, `make offset-inuse` (five samples at ss_hot on the extracted core, `build/signoff/offset_inuse`, run on commit 6e1d562, whose core and tree are those of the CI run named in the README) gave:

| Seed | in use (mV) | steady (mV) | difference (mV) |
|---|---|---|---|
| 1 | +1.15 | +0.81 | 0.34 |
| 2 | +0.72 | +0.44 | 0.29 |
| 3 | +0.61 | +0.31 | 0.29 |
| 4 | +0.49 | +0.19 | 0.30 |
| 5 | +0.18 | −0.19 | 0.36 |

The in-use trip point sits 0.29 to 0.36 mV above the steady one, about half of the 0.64 mV sigma of the 40 samples, so the offset bench keeps measuring the in-use trip point. The shift is the same for every seed, so it moves the mean of the offset and hardly its sigma.
