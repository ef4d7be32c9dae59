# Headroom at ss_cold

The headroom of every branch was checked once at ss_cold (ss, 1.08 V, 0 C) with the chain in its window state, from the operating point of `benches/headroom.sp`:

    make headroom     (signoff sim signoff/wake.toml headroom --corner ss_cold)

The table was made before the tree's second PMOS line and the last stage's plate clamp were added, and was not run again; its "vbp leg" is the unit leg that now makes vbpc for the copies. The stacked leg that makes vbp for the input stage's header has two devices at a few UT of drain voltage by design. The margin is |Vds| less the saturation voltage that the PSP model reports (vdss). Switches are meant to sit in triode, so only their drop matters.

| Branch | Device | Vds (mV) | Vdsat (mV) | Margin (mV) | Current (uA) |
|---|---|---|---|---|---|
| input_stage | header (mirror) | 187 | 117 | 70 | 143 |
| | switch | 10 | | | |
| | PMOS, NMOS | 314, 566 | 136, 119 | 178, 447 | |
| | NMOS footer | 3 | | | |
| gain_stage (each) | lower device (mirror) | 160 | 130 | 30 | 86 |
| | upper device | 250 | 121 | 129 | 86 |
| | switch, footer | 6, 2 | | | |
| gain_stage_out | lower device (mirror) | 160 | 130 | 31 | 248 |
| | upper device | 251 | 122 | 129 | 248 |
| | switch | 6 | | | |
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
| | gain leg PMOS, cascode, finger | 361, 291, 321 | 117, 101, 128 | 244, 190, 193 | 0.99 |
| | vhold sink, vhold1 PMOS | 770, 479 | 105, 117 | 664, 362 | 0.21, 0.58 |

Every branch keeps its devices in saturation. The rows of the RF chain and the gain leg come from the run of the degenerated stages and the split-gate input stage (`signoff sim signoff/wake.toml headroom --corner ss_cold --out build/signoff/gain2_headroom_ss_cold`). The gain stages' lower devices sit on 0.1 V of degeneration, which comes out of their margin. Their rows were run again after the lower loads grew for the RF gain at the crossings (`make headroom`, `build/signoff/wake.sim.headroom`): every gain stage's lower device keeps 30 to 31 mV, the least in the chain, against 66 and 38 mV before. In the five mismatch samples of `gain_stage` at ss_cold the lower device's margin ranged from 25 to 136 mV (doc/rf_chain.md). The gain stages run at 91% of their tt current at ss_cold, because their lower drains sit about 0.12 V below the tree leg's finger.

The input stage's PMOS gate is biased at 0.6 of the NMOS gate, so the pair no longer needs Vgs plus Vsg and the header keeps 70 mV at ss_cold (108 mV at ss_hot). The stage now runs at 143 of its 150 uA at ss_cold.

The bench currently fails at the core. Since the core is simulated from its extraction, its devices carry flattened names (`xdet_xmt` rather than `xdet.xmt`), and ngspice reports them as missing after printing the RF chain and the tree. The core's rows above are therefore from the earlier schematic runs.

## After the RF stages' re-size

`make headroom` on the re-sized stages and the leaner tree (`build/signoff/wake.sim.headroom`, schematic core, ss_cold), for the devices that changed:

| Branch | Device | Vds (mV) | Vdsat (mV) | Margin (mV) | Current (uA) |
|---|---|---|---|---|---|
| input_stage | header (mirror) | 192 | 115 | 77 | 135 |
| | PMOS, NMOS | 313, 563 | 135, 118 | 178, 445 | |
| gain_stage (each) | lower device (mirror) | 218 | 154 | 64 | 99 |
| | upper device | 229 | 126 | 103 | 99 |
| gain_stage_out | lower device (mirror) | 224 | 157 | 68 | 298 |
| | upper device | 225 | 128 | 97 | 298 |
| bias_tree | gain leg finger | 245 | 112 | 134 | 0.95 |
| | copy line's sink, upper and lower | 347, 249 | 99, 104 | 249, 145 | 0.46 |
| | vhold sink, top device | 266 | 102 | 164 | 0.20 |

The detector's and preamp's devices are where they were. The lowest margin in the RF stages is now the gain stages' mirror device at 64 mV, against 30 mV before the re-size, and the five mismatch seeds in "RF gain chain", Mismatch, take it down to 36 mV at ss_cold.
