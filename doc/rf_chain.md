# RF gain chain

The chain is four inverter-type stages between RFIN and the detector's RF gate. Each stage is a CMOS pair whose gates and drains are tied together by an rppd feedback resistor, so it biases itself at its trip point. A PMOS header mirrored from vbp sets the stage current, a PMOS switch on enb sits between the header and the pair's virtual supply, and a MIM capacitor bypasses that supply so that both devices contribute gm at 915 MHz (current reuse). Every stage filters vbp through its own 50 kohm rppd and MIM, with the header's large gate capacitance doing most of the filtering.

Each cell is written as a `_core` subcircuit (everything but the feedback resistor) and a `_feedback` subcircuit, joined at the gate node. The cells used by the chain are the plain names. The stability testbench instantiates the two halves with a probe between them, so no device is copied into a bench.

## Sizes

All amplifying devices use L = 0.13 um and 5 um fingers. The headers keep the unit's 4 um per finger. A 600 um PMOS with 25 um fingers carries only about 30% of the current that 150 unit devices carry at the same bias, so the header fingers must never be widened.

| Cell | PMOS / NMOS | Header | Switch | Feedback | Coupling | Other |
|---|---|---|---|---|---|---|
| input_stage | 60 / 40 um | 600/1 um, 150 fingers | PMOS 60 um | 45 kohm | 2.0 pF DC block | 0.34 pF shunt at RFIN, 5 pF rail bypass |
| gain_stage | 45 / 30 um | 400/1 um, 100 fingers | PMOS 40 um | 20 kohm | 1.5 pF | 4 pF rail bypass |
| gain_stage_out | 90 / 60 um | 1200/1 um, 300 fingers | PMOS 120 um and NMOS foot 60 um | 4.2 kohm | 3 pF | 10 pF rail bypass, keeper |

## Source network

The off-chip coil is 52 nH with a series resistance of ωL/30 = 10 ohm at 915 MHz. It is placed with the generator's 50 ohm in the `rf_source` subcircuit, which rfgain and the later chain testbench share. The input stage's Miller conductance (its gain into a capacitive load) and its feedback resistor give the gate side about 1.6 kohm in parallel with its capacitance. The 0.34 pF shunt MIM at RFIN and the coil form an L match from 50 ohm to that resistance, which is worth about 14 dB of voltage gain at RFIN and brings the return loss near -13 dB. A series-resonant coil without the shunt (116 nH) gave only 11 dB at RFIN.

The bond pad and ESD capacitance at RFIN are not modelled. They add to the 0.34 pF shunt, so the shunt must shrink by the pad's capacitance once it is known.

## Figures

Commands: `signoff sim signoff/wake.toml rfgain --corner X` and `signoff sim signoff/wake.toml stability --corner X`. The gain is the amplitude at the detector's RF gate (`xcore.xdet.gate`, the real detector inside the core, with outputs loaded by the preamplifier and latch) over 316.2 uV, with a 632.5 uV EMF. The return loss is taken at the generator's terminal, looking into the coil and the chip.

| Corner | gain_min_db | s11_max_db | pm_min_deg | Chain supply current (uA) |
|---|---|---|---|---|
| tt | 46.1 | -11.0 | 74.3 | 688 |
| ss_hot | 44.0 | -13.4 | 71.1 | 568 |
| ss_cold | 41.3 | -12.2 | 66.6 | 397 |
| ff_hot | 43.7 | -7.7 | 76.5 | 783 |

The supply current is that of the whole chain in its window state (`i_supply_ua`, printed by rfgain). Stage gains at 902 MHz (dB, the 928 MHz values are within 0.3 dB):

| Corner | network | input | stage1 | stage2 | out |
|---|---|---|---|---|---|
| tt | 14.2 | 10.8 | 9.0 | 5.0 | 7.7 |
| ss_hot | 14.5 | 10.4 | 8.4 | 5.5 | 5.9 |
| ss_cold | 14.5 | 9.8 | 7.8 | 5.4 | 4.4 |
| ff_hot | 14.0 | 10.2 | 8.5 | 4.3 | 7.2 |

Each run takes about 2.5 s (rfgain) and 4.5 s (stability) of CPU.

## Stability

The loop of each stage is broken between its gate node and its feedback resistor, and the return ratio is found by Middlebrook's double injection: Tv = -v(y)/v(x) with the voltage probe, Ti = i(y)/i(x) with the current probe, and T = (Tv·Ti - 1)/(Tv + Ti + 2). The formula was checked on an ideal loop with a known return ratio of 2.5 before use. The input stage and stage 2 are opened in one chain and stage 1 and the output stage in another, so every open stage has its real driver and load. The loops cross unity between 12 and 90 MHz for the first three stages, because the gate node sees a low impedance through its coupling cap, and near 300 MHz for the output stage.

## Sleep and turn-on

In sleep the header's switch opens and each stage draws only leakage. The first three stages then rest with their outputs near 60 mV, because the NMOS (gate tied to drain through the feedback resistor) drains them. These nodes are AC coupled into gate nodes with 20 to 45 kohm to their bias, so their step at gate rise settles in well under 1 us.

The output stage drives the detector's coupling cap, so it also has an NMOS foot switch on en and a weak long-channel self-biased inverter (keeper) on its output. In sleep the pair floats between its two open switches and the keeper holds the output near the stage's window level. Without it the output rested at 70 mV and stepped up by 0.42 V at gate rise (tt).

| Corner | Output in sleep (V) | Output in window (V) | Step (mV) |
|---|---|---|---|
| tt | 0.419 | 0.499 | +80 |
| ss_hot | 0.378 | 0.499 | +121 |
| ss_cold | 0.396 | 0.514 | +118 |
| ff_hot | 0.522 | 0.432 | -90 |

The step comes with a glitch of about 0.4 V for 50 ns at gate rise, while the output stage's 10 pF rail charges from its sleep level. Its net charge into the coupling cap is that of the step alone.

Off leakage per stage at ff_hot, from the operating point with en low:

| Stage | Leakage (nA) |
|---|---|
| input_stage | 107 |
| gain_stage (each) | 72 |
| gain_stage_out | 150, plus 209 in the keeper |

These figures come from a scratch transient of the whole chain with en rising at 1 us after a sleep operating point, made with the first bias tree (before its cascode, so with 36% more stage current). They are not a testbench and were not repeated.

## Open points

- At ss_cold the pair's Vgs plus Vsg needs more than the 1.08 V supply at the planned current, so the headers fall into triode and each stage runs at about 60% of its current (see the headroom note). The gain is still 41.3 dB there. Wider devices raise the current but load the previous stage, and no width gave more gain at ss_cold.
- vbp drops by about 6 mV at gate rise and recovers slowly through the bias tree, because the headers' gate charge changes as they leave triode.
- The return loss at ff_hot is -7.7 dB, outside the -10 dB stretch figure.
- The bond pad and ESD capacitance at RFIN are not modelled yet.
