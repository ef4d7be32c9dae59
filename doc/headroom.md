# Headroom at ss_cold

The headroom of every branch was checked once at ss_cold (ss, 1.08 V, 0 C) with the chain in its window state, from the operating point of `benches/headroom.sp`:

    make headroom     (signoff sim signoff/wake.toml headroom --corner ss_cold)

The margin is |Vds| less the saturation voltage that the PSP model reports (vdss). Switches are meant to sit in triode, so only their drop matters.

| Branch | Device | Vds (mV) | Vdsat (mV) | Margin (mV) | Current (uA) |
|---|---|---|---|---|---|
| input_stage | header | 39 | 117 | -78 | 92 |
| | switch | 4 | | | |
| | PMOS, NMOS | 531, 505 | 126, 114 | 405, 391 | |
| gain_stage (each) | lower device (mirror) | 258 | 128 | 129 | 90 |
| | upper device | 259 | 117 | 141 | 90 |
| | switch | 6 | | | |
| gain_stage_out | lower device (mirror) | 241 | 128 | 113 | 258 |
| | upper device | 274 | 122 | 152 | 258 |
| | switch | 6 | | | |
| | holder, lower and upper | 183, 394 | 128, 124 | 55, 270 | 0.86 |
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
| | gain leg PMOS, cascode, finger | 481, 281, 318 | 117, 101, 128 | 364, 180, 190 | 1.00 |

Every branch of the core, the tree and the three gain stages keeps its devices in saturation. The gain stages' rows come from the run of the current-reused stages (`signoff sim signoff/wake.toml headroom --corner ss_cold --out build/signoff/gain_headroom_ss_cold`). They run at 90% of their tt current at ss_cold, because their lower drains sit about 60 mV below the tree leg's finger. The other rows are from the first build.

The input stage still does not. At 1.08 V and 0 C its self-biased pair needs about 1.04 V of Vgs plus Vsg at its planned current, so its header is pushed into triode (-78 mV) and the stage runs at 92 of its 150 uA. The same happens at ss_hot (-53 mV). This is recorded as an open design point and not a failed row.
