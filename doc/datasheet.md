# essa-wake datasheet

essa-wake is the analog front end of a bit-level duty-cycled wake-up receiver for on-off-keyed signals at 902 to 928 MHz, on IHP SG13G2 with sg13_lv devices, for a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). It decides each 1 ms bit in a 6 us window and sleeps for the rest of the bit. Its mirror tree, fed by a 1 uA reference, stays on through sleep, series switches gate only the signal branches, and discharge switches reset the detector and preamplifier outputs at turn-off. A SystemVerilog sequencer on sg13g2_stdcell times the windows, correlates an eight-bit start frame and raises a wake flag.

## Block diagram

```
 50 ohm RF source -- L (off chip, Q = 30) -- RFIN
 RFIN -> input_stage -> gain_stage -> gain_stage -> gain_stage_out --C--> detector (RF) ---+
                                                         VTHR --> detector (replica) --+-> preamp -> strongarm -> DOUT
 IREF (1 uA) -> bias_tree (always on) -> one filtered bias line per stage
 wake_seq (SystemVerilog) -> EN, DIS, SMP -> kit buffers -> series and discharge switches, latch clock
```

The input stage is a shunt-feedback inverter behind the off-chip series inductor. The three gain stages are current-reused stages with rppd loads, two common-source sections stacked on one branch current. The detector is a subthreshold NMOS pair with diode-connected PMOS loads and a MOS-C low-pass, beside a replica without RF whose input is offset by the threshold. A gated preamplifier compares detector and replica, and a StrongARM latch with an SR latch takes the decision.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| RFIN | in | RF input, from the off-chip series inductor (52 nH, Q = 30) |
| IREF | in | 1 uA reference current into the mirror tree |
| VBDET | out | detector gate bias, the threshold's reference |
| VTHR | in | replica input; the threshold is V(VTHR) − V(VBDET), 3.0 mV nominal |
| CLK | in | 1 MHz clock |
| RST_N | in | asynchronous reset, active low |
| REARM | in | release of the hold after a match |
| WINDOW_LEN[3:0] | in | window length in clock cycles, 6 nominal, at least 2 |
| SLEEP_LEN[9:0] | in | sleep length in clock cycles, 994 nominal, at least 1; at least 30 for the start-up figure below |
| WAKE | out | start frame matched; the chain stays on while it is high |
| BIT_OUT, BIT_VALID | out | each decision and its one-cycle valid pulse, for test |

## Electrical characteristics

Every figure below comes from the CI run of commit b3bd113 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21), unless the row names another run. Min and max are over the corners tt (1.2 V, 27 C), ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C), with the corner in parentheses; typ is tt. Every block is drawn, and every bench simulates the extracted blocks (capacitance only), with the kit's switch drivers extracted from the kit's own drawing and estimated loads on the nets between blocks from the floorplan ("Layout"). The RF stages take the kit's RF model in the AC benches. The chain-level transients run their quasi-static twins, the same drawing on the quasi-static model, which give 3.9 to 4.4 dB less gain ahead of the detector than the gain row (`make gain-models`), so the decode figures are not flattered by them.

| Parameter | Limit | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| RF voltage gain to the detector gate, worst over 902 to 928 MHz, re 316 uV | at least 40 | 47.54 (ff_hot) | 53.72 | 58.72 (ss_cold) | dB | extracted, RF model |
| Input return loss, worst in band (stretch) | at most −10 | −21.37 (tt) | −21.37 | −16.55 (ss_hot) | dB | same |
| Loop phase margin, input stage | at least 45 | 90.8 (ss_cold) | 92.3 | 92.8 (ff_hot) | deg | same |
| Start-up after a full sleep, mirror tree on | at most 2 | 1.28 (tt) | 1.28 | 1.57 (ff_hot) | us | extracted, quasi-static twins |
| 0,1,0 at −60 dBm decoded by the whole chain with the sequencer (3.9 to 4.4 dB less gain than the RF model) | 3 | 3 | 3 | 3 | bits | same |
| Window, gate rise to a correct decision, 31.6 mV at the RF gate | at most 6 | 1.5 | 1.5 | 1.5 | us | extracted core and tree, core configuration |
| Offset sigma over the −60 dBm step, 40 samples at ss_hot | at most 0.1666 | | 0.127 | | | extracted core and tree |
| Offset sigma and mean at the detector input, same samples | | | 0.61, +0.32 | | mV | same |
| Detector step at −60 dBm, same samples | | 4.58 | | 4.94 | mV | same |
| Sleep current, reference excluded, analog chain | at most 6 | 3.70 (ss_cold) | 3.90 | 4.46 (ff_hot) | uA | extracted, quasi-static twins |
| Supply current in the window | | 659 (ss_cold) | 711 | 791 (ff_hot) | uA | rfgain bench's operating point |
| Average power of the analog chain, 6 us window per 1 ms, 1.2 V, 27 C | at most 12 | | 9.57 | | uW | extracted, quasi-static twins |
| Model against the core, detector step at −60 dBm | at most 15 | 7.08 (ss_hot) | 8.11 | 8.14 (ff_hot) | % | model and extracted core |
| Sensitivity at a 1e-3 bit error rate, zero offset (stretch, ss_hot and ss_cold) | at most −66 | −90.6 (ss_cold) | −85.6 | −84.6 (ss_hot) | dBm | model, noise estimated from .noise |
| Yield at −66 dBm (Monte Carlo over the offset) | | 1.00 | 1.00 | 1.00 | | model |
| Sequencer bench, failed checks | 0 | | 0 | | | cocotb on Icarus |
| Sequencer outputs unknown after reset | 0 | | 0 | | | Icarus |
| Route violations after detailed routing | 0 | | 0 | | | OpenROAD flow |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 | | 297.1 | | ns | OpenROAD flow |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 | | 0.196 | | ns | OpenROAD flow |

The sleep current and average power count the analog chain, its mirror tree and the switch drivers. The sequencer's own supply current, clocked at 1 MHz through every sleep on the same VDD, is not included: every bench runs the sequencer in d_cosim, which draws no supply current, and no CI bench measures it. With the routed sequencer on the kit's transistors, clocked at 1 MHz through its sleep, the IP's sleep current, reference excluded, exceeds 6 uA at ff_hot, so the IP with its sequencer misses the 6 uA limit there, while the row, which counts the analog chain, is met; at tt it stays under 6 uA and the average power under 12 uW.

The start-up row is met at every corner after a full sleep, and after a sleep of 30 cycles or more (`make startup-gaps`, "RF gain chain", Start-up). The sensitivity row is judged at ss_hot and ss_cold only; the model prints −85.6 dBm at tt and −78.4 dBm at ff_hot as well. The yield is the share of 20,000 offset draws whose bit error rate at −66 dBm stays under 1e-3. The identification mode and its rows are not built yet.

On silicon the match's shunt, a PMOS inversion capacitor from RFIN to VDD, returns its RF current through VDD, so VDD needs decoupling to VSS next to RFIN, and RFIN sees a thin gate oxide, so the pad needs its ESD protection. The RFIN pad and its protection are outside the IP and load the match, so the series coil must be chosen with them: with 150 fF on RFIN the coil of 52 nH gives a return loss of only −4.1 dB at tt, and 40 to 43 nH bring it back to −12.3 dB or better at tt and ss_hot with the gain within 0.5 dB of its figure without the pad (scratch copies of the extracted rfgain decks).

## Layout

The blocks in floorplan order (`make floorplan`): RFIN at the left edge, the input stage, the two gain stages and the output stage along the bottom, the core at the right and the mirror tree above the gain stages. The area of the drawn blocks is 0.27 mm² (input stage 0.013, gain stages 0.031 each, output stage 0.061, core 0.114, tree 0.023 mm²), in an outline of 0.90 by 0.64 mm with the routes between blocks not drawn.

![The drawn blocks in floorplan order](floorplan.png)

## Typical curves

The plots are drawn by `doc/plots.py` (`make datasheet-plots`) from the tables of the runs named under each.

![RF gain over the band](datasheet_gain.png)

RF voltage gain from the 50 ohm source to the detector's RF gate, referred to 316 uV peak, at each corner, on the extracted chain (rfgain bench, the CI run of commit b3bd113).

![Detector step against carrier amplitude](datasheet_step.png)

Detector step at the detector input against the carrier amplitude at the RF gate, where 31.6 mV stands for −60 dBm at the window row's level. The points are the extracted core (`make step-levels`, `build/signoff/step_level`, trapezoidal carrier runs extrapolated to their settled value as in the offset bench, the core driven from the output stage's present source), the lines the model with the slope factor that the model bench took from the core at the same corner (model bench, the CI run of commit b3bd113). The points and the table below come from runs with the tree still a schematic (`make step-levels` and the model bench of the CI run of commit 090e55f), whose VBDET sat 15 to 18 mV lower; the slope factor moved from 1.608 to 1.616 at tt between the two. The model reads 6 to 12% above the core over the range, because its ideal subthreshold law leaves out the pair's approach to moderate inversion and the RF model's loss.

| Amplitude at the RF gate (mV) | Level (dBm) | Core, tt (mV) | Model, tt (mV) | Core, ss_hot (mV) | Model, ss_hot (mV) |
|---|---|---|---|---|---|
| 10.0 | −70 | 0.555 | 0.599 | 0.488 | 0.522 |
| 17.8 | −65 | 1.760 | 1.883 | 1.551 | 1.644 |
| 31.6 | −60 | 5.428 | 5.798 | 4.805 | 5.090 |
| 56.2 | −55 | 15.91 | 17.17 | 14.29 | 15.29 |
| 100 | −50 | 41.53 | 46.50 | 38.48 | 42.51 |

![Offset of the 40 samples](datasheet_offset.png)

Offset over the −60 dBm step of the 40 fixed-seed samples at ss_hot on the extracted core and tree (offset bench, the CI run of commit b3bd113).

![Bit error rate against input level](datasheet_ber.png)

Bit error rate of the model at zero offset with the threshold at half the step, against the input level through the chain's gain at each corner. The noise is an estimate from .noise of the RF chain and of the detector and preamp, because ngspice's devices are silent in transient. The dotted line is the −66 dBm sensitivity aim, the dashed line the 1e-3 rate (model bench, the CI run of commit b3bd113).

## Turn-on

The mirror tree stays on through sleep, so each window starts with every bias line at its level. The comparison runs the same netlist with the reference current switched with EN, as a tree that sleeps with the chain would be. Both cases come from `make turnon`, which runs the startup bench and `benches/turnon.sp` with `gated=0` and `gated=1` at tt, ss_hot and ss_cold. The turn-on bench drives −60 dBm at 915 MHz from the gate rise through the whole chain, strobes the latch at 1.5, 2.5, 3.5, 4.5, 5.0 and 5.5 us in one run with the carrier and one without, and reads the preamp's differential output 5 ns before each strobe.

| Corner | Tree | Start-up criterion (us) | Correct decisions from (us) | Amplitude at the RF gate (mV) | Preamp output at 5.5 us, carrier (mV) | Preamp output at 5.5 us, no carrier (mV) | Settled, no carrier (mV) |
|---|---|---|---|---|---|---|---|
| tt | on | 1.28 | not finished | | | | |
| tt | gated | 12 or more | never | 0.3 | −0.33 | −0.37 | −3.3 |
| ss_hot | on | 1.51 | 1.5 | 72.9 | +123.7 | −20.6 | −19.4 |
| ss_hot | gated | 11.9 | never | 0.8 | −0.40 | −0.43 | −0.1 |
| ss_cold | on | 1.41 | not finished | | | | |
| ss_cold | gated | 12 or more | never | 1.0 | −0.09 | −0.10 | −0.3 |

The figures come from `signoff sim signoff/wake.toml startup turnon --corner tt,ss_hot,ss_cold --at gated=0,1 -j 8 --out build/signoff/turnon` (the `make turnon` runs at eight at a time) on the drawn chain, at the lowest priority beside a CI run for its first half hour. The turn-on runs with the tree on at tt and ss_cold did not finish within signoff's 30 minutes a run, so those rows have only the start-up figure; on the drawn chain such a run takes more than 25 CPU minutes, and the bench now allows 60. The chain runs the RF stages' quasi-static twins, with about 4 dB less gain than the RF model of the gain row ("RF gain chain", "RF model and the transients"), so at ss_hot −60 dBm reaches the RF gate at 72.9 mV, 2.3 times the window row's 31.6 mV (112.7 mV with the schematic stages, `make turnon` of the earlier design). The turn-on bench runs at a relative tolerance of 3e-4. "12 or more" means that the run, which ends 12 us after the gate rise, never met the criterion.

With the tree on, every strobe from 1.5 us decides right at ss_hot, and the preamp's output without carrier is within 1.3 mV of its settled value by 5.5 us. With the tree gated, the stages have no bias within the window, the carrier hardly reaches the RF gate, the preamp's outputs are within 0.1 mV of each other at 5.5 us, and every strobe in both runs decides a 1, so no window decides.

![Turn-on with the tree on and gated](datasheet_turnon.png)

VBDET and the detector's output after the gate rise at tt, with the tree on and gated (startup bench, `make turnon`).

## Power

Average power with a 6 us window per 1 ms is the supply voltage times the sleep current plus the window charge over 1 ms. Per block at tt, from `make power-blocks` (`benches/power_blocks.sp`, the same window as the power bench with one supply source per block):

| Block | Sleep current (uA) | Window charge (pC) |
|---|---|---|
| bias_tree | 3.886 | 0.0 |
| input_stage | 0.005 | 887 |
| gain_stage, first | 0.001 | 626 |
| gain_stage, second | 0.001 | 623 |
| gain_stage_out | 0.002 | 1828 |
| core (detector, replica, preamp, latch) | 0.001 | 111 |
| switch drivers | 0.002 | 3 |
| total | 3.897 | 4077 |

That is 4.68 uW in sleep and 4.89 uW for the windows, 9.57 uW in all at 1.2 V and 27 C, with every block extracted and the kit's drivers as schematics (`make power-blocks`, `build/signoff/power_blocks`, on commit b62c640). The per-block totals equal the power bench's figures. The tree's 3.86 uA excludes the 1 uA reference itself. Its legs run at the unit current where they feed gated mirrors (the tails' line and the gain leg, 1 uA each) and at a half or less where they only hold a voltage: the copy line 0.47 uA, the input stage's header line 0.5 uA, the hold lines 0.3 and 0.2 uA, the cascode and park lines 0.23 and 0.15 uA.

## Sequencer timing

`wake_seq` counts SLEEP_LEN cycles asleep (EN low, DIS high) and then WINDOW_LEN cycles awake. With the nominal 6 and 994 cycles at 1 MHz a bit takes 1 ms:

| Time after EN rises | Clock edge | Event |
|---|---|---|
| 0 us | rising | EN rises, DIS falls |
| 5.5 us | falling | SMP rises, the StrongARM resolves |
| 6.0 us | rising | DOUT captured into BIT_OUT, BIT_VALID rises, EN and SMP fall, DIS rises |
| 7.0 us | rising | BIT_VALID falls |

When the last eight decisions equal the start frame (1011 0010 by default, a parameter), WAKE rises with BIT_VALID, and EN stays high and DIS low until a rising edge with REARM high. SMP still strobes once a bit period during the hold. A window shorter than two cycles is clamped to two, a sleep of zero cycles to one. The sequencer routes through the stock OpenROAD flow at the slow and fast corners with a 5% derate (`doc/flow.md`).
