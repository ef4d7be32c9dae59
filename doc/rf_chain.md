# RF gain chain

The chain between RFIN and the detector's RF gate is the input stage (a shunt-feedback inverter, unchanged apart from the RF model on its pair), two `gain_stage` cells and one `gain_stage_out`. The three gain stages are current-reused stages: one branch current flows from the switched rail through an upper rppd load, an upper NMOS, a mid node bypassed by a MIM cap, a lower rppd load and a lower NMOS to vss. The mid node is an AC ground, so the branch current serves two common-source sections in series. The lower drain is AC-coupled into the upper gate, and the output is the upper drain.

```
rail --R_up--+-- out                  in --C_in--+-- gate1 --R_tee-- vbf --R_f-- vbgain
             |                                   |
           M2 (gate2) <--C_cc-- drain1         M1 (mirror, 1 uA per finger)
             |                    |              |
            mid ----- R_low ------+             vss
            (MIM)
```

The lower device M1 is itself the mirror that sets the stage current. Its gate is biased through an rppd tee from the stage's own filtered copy of `vbgain`. `vbgain` comes from a new always-on leg of `bias_tree`: a 1 uA `vbp` unit into one NMOS finger of exactly M1's finger (0.15 um by 0.13 um), with a wide long self-cascode above it that holds the finger's drain near 0.3 V, the stages' lower drain level. At 0.13 um the current moves by about 8% per 0.1 V of drain voltage, so the level matters. The finger width matters even more, because this kit's current per um changes by a factor of two between 1 um and 10 um fingers (`build/gain/fw.sp`). The stages therefore set their currents by finger count: 96 fingers for `gain_stage`, 280 for `gain_stage_out`.

The upper gate is fed from the switched rail through a 64 kohm rppd into two diode-connected NMOS of the upper device's length. Its bias is then about two Vgs rather than a fraction of the supply. A plain rail divider put the mid node at 0.45 V at ss_cold and 0.76 V at ff_hot, which left the upper device in triode at ff_hot and moved the lower drain, and with it the mirror current, by 0.36 V over the corners. With the diodes the mid node sits between 0.48 and 0.57 V at every corner (0.49 V at ss_cold).

The series switch is a PMOS on enb between vdd and the rail and is only a switch (6 mV at ss_cold).

## Ports

| Cell | Ports |
|---|---|
| gain_stage | vdd vss in out en enb vbgain |
| gain_stage_out | vdd vss in out en enb vbgain dis |
| bias_tree | ... vbdet vbgain (then the detector's lines) |

## Sizes

| Device | gain_stage | gain_stage_out | Reason |
|---|---|---|---|
| M1 (lower, mirror) | 14.4/0.13 um, 96 fingers | 42/0.13 um, 280 fingers | 1 uA per tree-leg finger |
| M2 (upper) | 40/0.13 um, 8 fingers | 80/0.13 um, 16 fingers | wide fingers; gm into the next load |
| R_low | 2.4 kohm | 0.8 kohm | about 0.23 V |
| R_up | 3.3 kohm | 1.1 kohm | about 0.32 V |
| C_in (input coupling) | 1.5 pF | 3 pF | against M1's gate with the RF model |
| C_cc (lower drain to upper gate) | 1.5 pF | 3 pF | |
| mid bypass | 9.6 pF | 9.6 pF | 18 ohm at 915 MHz |
| rail bypass | 4 pF | 10 pF | |
| switch | PMOS 40 um | PMOS 120 um | about 6 mV |
| filter R_f, C_f, tee | 21 kohm, 0.6 pF, 52 kohm | same | |

The RF model has a large effect on these sizes. With `rfmode=1` the kit adds 0.48 um to every finger's width in the charge model (`dwq`), so M1's 96 narrow fingers have the capacitance of a 60 um device. That load sits on the previous stage's output, and it is why stage 2's upper section (loaded by the output stage's 280 fingers) has a gain below 0 dB. The same chain with the quasi-static model gives about 16 dB more (see doc/failures/rf-model-finger-capacitance.md).

## Figures

Command: `signoff sim signoff/wake.toml rfgain --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/signoff/gain_rfgain`, and the same with `stability` and `--out build/signoff/gain_stability`. These runs used the detector and core as they stood in the working tree at the time (with the detector's cascodes and `vpark`/`vcas` lines).

| Corner | gain_min_db | s11_max_db | pm_min_deg | Chain supply current (uA) |
|---|---|---|---|---|
| tt | 49.1 | -8.9 | 86.1 | 709 |
| ss_hot | 45.6 | -10.3 | 86.3 | 603 |
| ss_cold | 48.8 | -9.8 | 81.6 | 555 |
| ff_hot | 47.2 | -7.1 | 88.7 | 843 |

Stage and section gains at 902 MHz (dB; 928 MHz is within 0.2 dB):

| Corner | network | input | stage 1 (lower, upper) | stage 2 (lower, upper) | out (lower, upper) |
|---|---|---|---|---|---|
| tt | 12.7 | 11.8 | 9.7 (5.1, 4.6) | 4.6 (5.9, -1.3) | 11.0 (6.0, 5.0) |
| ss_hot | 13.1 | 11.3 | 8.7 (4.5, 4.2) | 3.5 (5.3, -1.8) | 9.9 (5.4, 4.5) |
| ss_cold | 13.4 | 10.3 | 9.9 (5.0, 4.9) | 4.7 (5.9, -1.2) | 11.4 (5.9, 5.5) |
| ff_hot | 12.6 | 11.2 | 9.4 (4.8, 4.6) | 4.4 (5.6, -1.2) | 10.4 (5.8, 4.5) |

Before the detector's last change the same stages gave 47.2, 43.4, 46.5 and 45.6 dB; the new detector loads the output stage less. The supply current at tt is 709 uA, about 20 uA above the 690 uA that the power budget assumes. The stage currents at tt are 101 and 289 uA (headroom bench). The network gain fell from 14.2 to 12.7 dB and the return loss at tt from -11 to -8.9 dB, because the input stage now drives a different load and carries the RF model; the L match was not retuned.

Only the input stage keeps a feedback loop, so the stability bench opens that loop alone, with the source network in front and the whole chain behind it. Its unity-gain frequency is 14 to 17 MHz.

## Mismatch

`gain_stage` alone at ss_cold, driven through 300 ohm and loaded by a second stage, with `mos_ss_mismatch` and seeds 1 to 5 (`build/gain/mc/d1.sp` to `d5.sp`, run with `ngspice -b`; seed 0 is the nominal `mos_ss`):

| Seed | Branch current (uA) | M1 Vds - Vdsat (mV) | M2 Vds - Vdsat (mV) | mid (V) | lower, upper, stage gain (dB) |
|---|---|---|---|---|---|
| nominal | 90 | 129 | 141 | 0.49 | 5.3, 5.6, 10.4 |
| 1 | 100 | 88 | 120 | 0.48 | 5.5, 6.0, 11.1 |
| 2 | 75 | 188 | 187 | 0.51 | 4.8, 4.8, 9.0 |
| 3 | 102 | 89 | 98 | 0.49 | 5.6, 6.2, 11.3 |
| 4 | 48 | 284 | 270 | 0.52 | 3.0, 2.6, 5.2 |
| 5 | 109 | 61 | 80 | 0.48 | 5.8, 6.4, 11.7 |

Both devices stay saturated and the mid node stays in range, but the current spread is far too wide. The tree's single 0.15 um finger has a threshold sigma of about 28 mV, and every stage copies it, so one bad leg lowers all three stages together (seed 4 would cost the chain about 13 dB). See doc/failures/gain-leg-mismatch.md.

## Sleep and gate rise

In sleep the switch opens and each stage's lower device, still biased, discharges its lower drain and the mid node to vss. `gain_stage_out` also opens its upper-gate divider with a PMOS on dis and pulls the upper gate to vss, so that its stack draws nothing from the output. An always-on copy of its output section at 1/280 of the current (`hold`, about 0.9 uA plus 0.3 uA in its diodes) is tied to the output through a transmission gate on dis and en.

A scratch run of the chain with the committed detector (`build/gain/gaterise.sp`, EN low from 2 to 102 us, then high) shows that this does not work yet:

| Figure | tt | ss_cold |
|---|---|---|
| output in sleep (V) | 0.907 | 0.786 |
| output 4 us after gate rise (V) | 0.767 | 0.668 |
| charge through the detector's coupling cap at 2 us (fC) | -940 | -780 |
| VBDET peak after gate rise (V, from sleep level) | 0.696 (0.518) | 0.778 (0.626) |
| vbgain peak, at 1 us, at 4 us (V, from sleep level) | 0.776, 0.541, 0.513 (0.503) | 0.822, 0.626, 0.608 (0.599) |

The mid bypass (9.6 pF) recharges from 0 V through the upper device for more than 3 us, the input coupling caps hand the previous stages' output steps to the bias lines (each stage's filtered line reaches 0.9 V), and the holder sits about 0.14 V above the output's level at 4 us. Neither the 2%-in-1-us rule for the lines nor the 7 mV rule for the output is met. See doc/failures/gain-stage-gate-rise.md.

## Sleep current

`signoff sim signoff/wake.toml sleep --corner ff_hot,tt -j 2 --out build/signoff/gain_sleep`: 5.44 uA at ff_hot and 4.41 uA at tt with this change alone, and 6.48 uA at ff_hot and 5.44 uA at tt after the detector's new bias legs were added. The new leg costs 1 uA and the holder about 1.2 uA.

## Open points

- The bias lines and the output are far off their window state at gate rise (above).
- The tree leg's mismatch makes the stage currents spread by about 30% sigma.
- Sleep current at ff_hot is above 6 uA with the detector's new legs.
- The window current at tt is 709 uA.
- The return loss at tt and ff_hot is outside -10 dB, and the bond pad and ESD capacitance at RFIN are not modelled.
- The input stage's header is in triode at ss_cold and ss_hot (doc/headroom.md).
