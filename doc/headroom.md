# Headroom at ss_cold

The headroom of every branch was checked once at ss_cold (ss, 1.08 V, 0 C) with the chain in its window state, from the operating point of `benches/headroom.sp`:

    make headroom     (signoff sim signoff/wake.toml headroom --corner ss_cold)

The margin is |Vds| less the saturation voltage that the PSP model reports (vdss). Switches are meant to sit in triode, so only their drop matters.

| Branch | Device | Vds (mV) | Vdsat (mV) | Margin (mV) | Current (uA) |
|---|---|---|---|---|---|
| input_stage | header | 39 | 117 | -78 | 92 |
| | switch | 4 | | | |
| | PMOS, NMOS | 531, 505 | 126, 114 | 405, 391 | |
| gain_stage (first) | header | 43 | 117 | -73 | 66 |
| | switch | 5 | | | |
| gain_stage_out | header | 29 | 117 | -87 | 151 |
| | switch | 4 | | | |
| detector | tail mirror | 393 | 109 | 284 | 2.14 |
| | tail switch | 6 | | | |
| | RF transistor | 155 | 102 | 53 | 0.98 |
| | DC transistor | 141 | 105 | 36 | 1.17 |
| | diode load | 539 | 157 | 382 | 1.17 |
| | load switch | 1 | | | |
| replica | RF, DC transistor | 150, 142 | 103, 105 | 48, 38 | 1.02, 1.13 |
| preamp | tail mirror | 355 | 109 | 245 | 5.2 |
| | tail switch | 11 | | | |
| | inputs | 298 to 331 | 100 | 197 to 230 | 2.0 to 3.2 |
| | load switch | 4 | | | |
| bias_tree | vbp leg cascode, mirror | 322, 297 | 109, 109 | 213, 187 | 1.00 |
| | vbdet leg PMOS, twin | 454, 225 | 117, 102 | 337, 123 | 1.00 |

Every branch of the core and the tree keeps its devices in saturation. The RF stages do not. At 1.08 V and 0 C the self-biased pair of each stage needs about 1.04 V of Vgs plus Vsg at its planned current, so the headers are pushed into triode and each stage runs at about 60% of its current (92 uA of 150 in the input stage, 151 of 300 in the output stage). The stage then sets its own current, and the gain falls to 41.3 dB at ss_cold (rfgain), which still meets the 40 dB row. A lower-threshold or cascode-free stage would be needed to keep the mirrors in control there. This is recorded as an open design point and not a failed row.
