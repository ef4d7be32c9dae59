# essa-wake

essa-wake is the analog front end of a bit-level duty-cycled on-off-keyed wake-up receiver for 902 to 928 MHz, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to 70 C). Each 1 ms bit is decided within a 6 us window, and the chain sleeps for the rest of the bit. The mirror tree fed by the 1 uA reference never sleeps. Series switches gate only the signal branches, and discharge switches reset the detector and preamplifier outputs at turn-off, so no window waits for a bias to start and no decision carries into the next one.

```
 50 ohm RF source -- L (off chip, Q = 30) -- RFIN
 RFIN -> input_stage -> gain_stage -> gain_stage -> gain_stage_out --C--> detector (RF) ---+
                                                         VTHR --> detector (replica) --+-> preamp -> strongarm -> DOUT
 IREF (1 uA) -> bias_tree (always on) -> one filtered bias line per stage
 wake_seq (SystemVerilog) -> EN, DIS, SMP -> kit buffers -> series and discharge switches, latch clock
```

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block, plus the `core` and `chain` levels |
| `rtl/` | `wake_seq`, the sequencer, and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the post script that reads their tables |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review and the notes on design failures |
| `tests/` | tests of the sequencer and of the measurement code |

## Results

Figures from the CI run (`make test` on a clean clone, which runs `signoff run signoff/wake.toml`), worst over the corners tt, ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C). Every figure is from the schematic: no block is drawn yet, and the model is not built.

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| RF voltage gain to the detector input, 902 to 928 MHz | at least 40 dB | 41.3 dB | ss_cold | schematic | met |
| Return loss (stretch) | at most -10 dB | -7.7 dB | ff_hot | schematic | missed, gates nothing |
| Loop phase margin, worst stage | at least 45 deg | 66.6 deg | ss_cold | schematic | met |
| Start-up after a full sleep | at most 2 us | 11.5 us | ss_hot | schematic | missed, pending |
| 0,1,0 at -60 dBm decoded, typical | 3 bits | 3 | tt | schematic | met |
| 0,1,0 at -60 dBm decoded, every corner | 3 bits | 3 | all | schematic | met |
| Window, gate rise to a correct decision | at most 6 us | 2.5 us | tt, ss_hot, ff_hot | schematic | met on the schematic; the extracted core is not drawn yet |
| Offset sigma over the detector step, 40 samples at ss_hot | at most 0.1666 | 0.143 | ss_hot | schematic | met on the schematic; the extracted core is not drawn yet |
| Sleep current, reference excluded | at most 6 uA | 2.67 uA | ff_hot | schematic | met |
| Average power, 6 us per 1 ms | at most 12 uW | 8.04 uW | tt | schematic | met |
| Model against the core | within 15% | | | model | not built, pending |
| Sensitivity (stretch) | -66 dBm or better | | | model | not built |
| Sequencer bench, reset test, OpenROAD flow | | | | | not built, pending |

The start-up row is missed because the detector pairs' channel charge lifts VBDET by about 0.2 V at gate rise (see "VBDET moves by 0.2 V at gate rise" among the failure notes in `doc/failures/`). The move is common to the detector and its replica, so the decisions hold at every corner. `signoff/pending` lists every row, block and planted fault that is not met or not built yet, with its reason.

## Use

`make demo` runs the whole chain at typical with the sequencer in d_cosim and prints the decoded bits. `make test` is what CI runs: it builds the sequencer from source, runs the project's own tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`.

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, the IHP SG13G2 kit under `$PDK_ROOT`, and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
