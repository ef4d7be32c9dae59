# RF gain chain

The chain between RFIN and the detector's RF gate is the input stage (a shunt-feedback inverter), two `gain_stage` cells and one `gain_stage_out`. The three gain stages are current-reused stages: one branch current flows from the switched rail through an upper rppd load, an upper NMOS, a mid node bypassed by a MIM cap, a lower rppd load, the lower NMOS and its degeneration resistor to vss. The mid node is an AC ground, so the branch current serves two common-source sections in series. The lower drain is AC-coupled into the upper gate, and the output is the upper drain.

```
rail --R_up--+-- out                  in --C_in--+-- gate1 --R_tee-- vbf --R_f-- vbgain
             |                                   |
           M2 (gate2) <--C_cc-- drain1         M1 (mirror, 1 uA per finger)
             |                    |              |
            mid ----- R_low ------+           source1 --R_s--(footer)-- vss
            (MIM)                                |
                                               C_s (MIM to vss)
```

## Bias

M1 is itself the mirror that sets the stage current. Its gate is biased through an rppd tee from the stage's own filtered copy of `vbgain`. `vbgain` comes from an always-on leg of `bias_tree`: a 1 uA `vbpc` unit into one NMOS finger of exactly M1's finger (0.15 um by 0.13 um), with a wide long self-cascode above it that holds the finger's drain near 0.3 V. The stages set their currents by finger count, 96 fingers for `gain_stage` and 280 for `gain_stage_out`, because this kit's current per um changes strongly with finger width.

A single 0.15 by 0.13 um finger has a threshold sigma of about 28 mV, which is about 25% of current at 1 uA. Every stage copies the same finger, so we degenerate it: the leg finger sits on 100 kohm (0.1 V), and each M1 sits on a resistor ratioed to it (1.0 kohm for 96 fingers, 356 ohm for 280), bypassed by 9.6 pF (19 pF in the output stage). This cuts the current sigma to about 10% and also reduces the current's dependence on drain voltage. The price is 0.1 V of headroom, taken from the lower load.

The upper gate is fed from the switched rail through 32 kohm into two diode-connected 0.3 um NMOS of the upper device's length, so its bias is about two Vgs rather than a fraction of the supply. At ss_cold the diodes pull it to within 10 mV of the rail, and the mid node then sits one Vgs below.

The input stage's PMOS gate is split from the NMOS gate by a 3 pF MIM cap and biased at 0.6 of the NMOS gate through a 600 kohm divider. With one gate node the pair needed Vgs plus Vsg, about 1.04 V at ss_cold, and its PMOS mirror header fell into triode. Now the pair needs about 0.3 V less, and the header stays saturated.

## Input match

At 915 MHz the input stage's gate node looks like about 0.77 kohm in parallel with 0.28 pF at tt. Most of that loss is Miller current through the inverter's gate-drain overlap, because the output pole puts about 60 degrees of lag on the stage's gain of 5.5. The 52 nH coil with its Q of 30 matches 50 ohm to about 2.3 kohm in parallel with 0.57 pF, so the DC block doubles as a capacitive tap. Its 0.6 pF in series with the gate node raises the input to about 1.8 kohm at RFIN, and the 0.35 pF shunt MIM brings the total capacitance to resonance at 915 MHz. With the earlier 2 pF block the input read about 1 kohm, which no shunt value matches better than about -9.5 dB at 915 MHz, and the return loss was lowest at about 860 MHz at tt, so both the gain and the return loss were worst at the upper band edge.

The MIM's area corner sets the worst case. About three quarters of the 0.57 pF is MIM, so the 10% area corner moves the resonance from about 878 MHz with slow passives to about 958 MHz with fast ones, while -11 dB over the whole band allows only about 7% of capacitance either way. We centred the match between slow and fast passives, with and without 20% more gate capacitance on the inverter, so the slow process with fast passives (ss_hot_bcs) and ss_cold sit near -10 dB and tt sits at -17 dB.

| Corner | gain_min_db | s11_max_db | pm_min_deg |
|---|---|---|---|
| tt | 54.0 | -17.2 | 91.6 |
| ss_hot | 51.3 | -12.1 | 92.0 |
| ss_cold | 54.9 | -10.9 | 90.4 |
| ff_hot | 49.5 | -11.1 | 92.2 |
| ff_hot_low | 46.5 | -10.9 | 92.3 |
| ss_hot_bcs | 48.3 | -10.2 | 91.7 |
| ss_cold_bcs | 53.4 | -11.2 | 90.2 |
| ff_hot_wcs | 53.4 | -11.1 | 92.1 |

The locked corners come from `signoff sim signoff/wake.toml rfgain stability --corner tt,ss_hot,ss_cold,ff_hot -j 2` and the crossings from the same benches in `signoff/crossings/crossings.toml`, with the extracted core and the gain stages as they stand. Note that the match depends on the first gain stage's input, so a change to that stage moves the gate node's loss and capacitance and the two MIMs should be checked again.

A drawn stage will have more gate capacitance. In a scratch copy of the rfgain deck (not kept) with capacitors of 20% of each inverter device's Cgg added from gate to source (8.8 fF on the NMOS and 13.5 fF on the PMOS), the gate node gains about 20 fF and the resonance drops by about 4 MHz. The gain is then 54.0 dB at tt and 54.8 dB at ss_cold, with return losses of -16.8 dB and -10.3 dB.

## Ports

The three stage cells also take a parameter `rf`, 1 by default, which sets `rfmode` on the devices that carry the carrier. The `chain` level sets it to 0 (see "RF model stopped the chain's transients at turn-off" in doc/failures), while the AC benches build the chain from the cells and keep the RF model.

| Cell | Ports |
|---|---|
| input_stage | vdd vss in out en enb vbp dis vhold1 |
| gain_stage | vdd vss in out en enb vbgain dis vhold |
| gain_stage_out | vdd vss in out en enb vbgain dis vhold |
| bias_tree | vdd vss iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 |

## Sizes

| Device | gain_stage | gain_stage_out | Reason |
|---|---|---|---|
| M1 (lower, mirror) | 14.4/0.13 um, 96 fingers | 42/0.13 um, 280 fingers | 1 uA per tree-leg finger |
| R_s (degeneration) | 1.0 kohm | 356 ohm | 0.1 V, ratioed to the leg's 100 kohm |
| C_s (source bypass) | 9.6 pF | 19 pF | |
| M2 (upper) | 30/0.13 um, 6 fingers | 80/0.13 um, 16 fingers | wider costs the lower section's load and the output's |
| R_low | 2.5 kohm | 0.86 kohm | about 0.25 V |
| R_up | 3.6 kohm | 1.25 kohm | about 0.35 V |
| C_in (input coupling) | 2 pF | 4 pF | against M1's gate with the RF model |
| C_cc (lower drain to upper gate) | 1.5 pF | 3 pF | |
| mid bypass | 9.6 pF | 9.6 pF | 18 ohm at 915 MHz |
| output coupling C_x, R_x | none | 7.8 pF, 12.6 kohm to vss | see below |
| rail switch | PMOS 40 um | PMOS 120 um | about 6 mV |
| footer under R_s | NMOS 40 um | NMOS 120 um | opens the branch in sleep |
| sleep hold of the output | switches to `vhold` | switches to `vhold` on `drain2` | about 0.35 V below vdd, the window level of both |

With `rfmode=1` the kit adds 0.48 um to every finger's width in the charge model, so M1's narrow fingers load the previous stage like a much wider device. This is why stage 2's upper section has a gain below 0 dB (see doc/failures/rf-model-finger-capacitance.md).

## Sleep and gate rise

Each coupling plate must either keep its window level through sleep or come back from its turn-on kick well inside the 2 us start-up budget. The gain leg with its degeneration recovers from a charge kick with a time constant of about 2 us, so the plates that feed the stages' tees are held, and the detector's plate is decoupled.

- The input stage's output (stage 1's coupling plate) is tied in sleep to `vhold1`, a 0.56 uA line in which one 0.15 um finger runs at the input NMOS's current density. A footer switch under the input NMOS keeps the stage from drawing on the held output, and the divider's lower end opens in sleep.
- The two `gain_stage` outputs are tied in sleep to `vhold`, vdd less 0.25 uA through 1.39 Mohm, which is the window level of the stage outputs. Each stage also opens its upper-gate divider and pulls the upper gate to vss, and a footer under R_s opens the branch, so that the upper device's leakage cannot drag the line down (at ff_hot it leaks about 50 nA).
- `gain_stage_out` drives its output plate through 7.8 pF, and the plate rests at vss through 12.6 kohm in sleep and in the window, and through a clamp for the first 0.8 to 1.5 us after gate rise (see "Start-up" below). The detector's coupling cap therefore sees no DC step, and the stage's own settling reaches the detector only as a derivative with a 100 ns time constant. This costs 0.3 dB of gain. The stage's internal output `drain2` sits at the same window level as the `gain_stage` outputs, so it is held at `vhold` in sleep too, and a footer opens its branch in sleep as in `gain_stage`. `drain2` is the node that the start-up bench follows as rf4.

The mid nodes still discharge in sleep, and the upper gates recharged through 64 kohm at gate rise in the figures below (32 kohm since), which makes the output stage's current the slowest part of the chain (table below).

## Figures

Gain, return loss and supply current in the window, with the extracted core, from the CI run of commit fab7d14 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21) (`rfgain` and `stability` of `signoff/wake.toml`, the RF stages with the RF model):

| Corner | gain_min_db | s11_max_db | pm_min_deg | Chain supply current (uA) |
|---|---|---|---|---|
| tt | 45.2 | -12.9 | 89.1 | 668 |
| ss_hot | 42.2 | -11.8 | 88.6 | 598 |
| ss_cold | 45.9 | -10.7 | 82.5 | 579 |
| ff_hot | 43.1 | -11.0 | 94.1 | 797 |

Stage and section gains at 902 MHz (dB; 928 MHz is within 0.3 dB), from the stages as built (`signoff sim signoff/wake.toml rfgain stability startup --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/signoff/v_rf`):

| Corner | network | input | stage 1 (lower, upper) | stage 2 (lower, upper) | out (lower, upper) |
|---|---|---|---|---|---|
| tt | 13.6 | 10.6 | 9.3 (5.3, 4.0) | 3.8 (5.9, -2.1) | 9.0 (5.7, 3.3) |
| ss_hot | 13.6 | 10.6 | 8.4 (4.6, 3.8) | 2.9 (5.2, -2.3) | 7.9 (4.9, 3.0) |
| ss_cold | 13.3 | 11.2 | 9.5 (5.1, 4.4) | 3.9 (5.7, -1.8) | 9.3 (5.3, 4.0) |
| ff_hot | 13.7 | 9.9 | 8.8 (5.0, 3.8) | 3.4 (5.5, -2.1) | 8.1 (5.5, 2.6) |

The second stage's upper section loses gain at every corner, because it drives the output stage's 280-finger mirror through 4 pF.

The specification's 40 dB is met at every corner and at the four crossings, but the design target of 43 dB is missed at ss_hot (42.2 dB). The input stage's header line reads about 1.5% low since the tree's second line (failure note "Chain start-up missed 2 us"), which costs about 0.05 dB (scratch copies of the rfgain deck of `signoff sim signoff/wake.toml rfgain --corner tt`, not kept: 45.27 dB with the header on the unit line, 45.22 dB on its own line, both with the 4 um plate clamp). With the stages of the first rebuild (lower loads 2.0 and 0.74 kohm, a 40 um upper device) the extracted core gave 43.7, 41.5, 45.5 and 41.0 dB and the schematic core 45.7, 43.5, 47.6 and 42.9 dB (scratch copies of the bench in `build/gain2`): the extracted detector loads the output stage more. Only the input stage has a feedback loop, so the stability bench opens that loop alone.

## Mismatch

`gain_stage` alone at ss_cold, driven through 300 ohm and loaded by a second stage, with `mos_ss_mismatch` and seeds 1 to 5 (`build/gain2/mc/run.sh final`, decks in `build/gain2/mc/final_s*`; seed 0 is the nominal `mos_ss`):

| Seed | Branch current (uA) | M1 Vds - Vdsat (mV) | M2 Vds - Vdsat (mV) | mid (V) | lower, upper, stage gain (dB) |
|---|---|---|---|---|---|
| nominal | 90.6 | 66 | 110 | 0.49 | 4.4, 5.8, 9.8 |
| 1 | 95.7 | 42 | 95 | 0.49 | 4.5, 6.0, 10.1 |
| 2 | 85.7 | 81 | 135 | 0.49 | 4.3, 5.5, 9.4 |
| 3 | 94.8 | 51 | 91 | 0.49 | 4.5, 6.0, 10.1 |
| 4 | 73.9 | 136 | 172 | 0.50 | 3.9, 4.8, 8.4 |
| 5 | 100.5 | 25 | 73 | 0.49 | 4.5, 6.3, 10.4 |

The spread is about 10% sigma (the same seeds gave 100, 75, 102, 48 and 109 uA before the degeneration). Every device stays saturated. Resistor mismatch was not included, because the stock corner libraries carry none.

## Start-up

The start-up row was missed at 2.8 to 3.0 us against 2 us. The stages used to ring at gate rise with a period of about 0.25 us, until the upper gate's bias impedance was halved. The remaining ring of the stages' turn-on (drain2 moving by 0.1 to 0.3 V for about 0.7 us) reached the detector's RF gate through the plate. `gain_stage_out` now clamps the plate to vss through that time with a 4u/0.13u NMOS whose gate follows DIS through 400 kohm and 3 pF, so it lets go slowly between about 0.8 and 1.5 us after gate rise and is off in the window. Together with the tree's separate line for the input stage's header and the halved detector low-pass, the row is met ("Chain start-up missed 2 us" in doc/failures has the attempts and their figures).

`gain_stage_out` at ss_cold through a gate rise after 100 us of sleep (`build/gain2/run.sh gr.sp ss_cold`, schematic core, before its output was held in sleep; the branch current is the stage's supply current):

| Time after gate rise (us) | 0.1 | 0.2 | 0.5 | 1 | 2 | 3 | 5.9 |
|---|---|---|---|---|---|---|---|
| branch current (uA) | 20 | 121 | 160 | 232 | 250 | 252 | 256 |
| vbgain (V) | 0.787 | 0.726 | 0.709 | 0.709 | 0.713 | 0.714 | 0.716 |
| upper gate (V) | 0.37 | 0.63 | 0.90 | 1.02 | 1.07 | 1.07 | 1.07 |

In the window before sleep the branch drew 260 uA with `vbgain` at 0.719 V. `vbgain` peaks 71 mV high at 0.1 us, is within 10 mV from 0.2 us, and is still 3 mV low at 3 us. The current reaches 2% of its 5.9 us value after 2.3 us, because the upper gate recharged through 64 kohm and 3 pF (32 kohm since).

## Sleep current

The whole chain sleeps at 5.07 to 5.71 uA over the four corners (the CI run of commit fab7d14 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21), `sleep` bench). The RF chain's share is the gain leg (1 uA), `vhold` (about 0.25 uA), `vhold1` (0.58 uA) and switch leakage. The tree's reference leg, vbpc leg, vbn leg and park leg take 1 uA each, the input stage's header line vbp 0.5 uA, and the reference's own 1 uA is IREF, which the row leaves out.

## Open points

- The gain is below the 43 dB design target at ss_hot (the row's 40 dB is met).
