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
| `layout/` | `core.py`, the KLayout script that draws the detector-plus-comparator core |
| `rtl/` | `wake_seq`, the sequencer, and its d_cosim wrapper |
| `benches/` | ngspice testbenches and the post script that reads their tables |
| `signoff/` | the two sign-off configurations, the locked limits, the pending list and the crossings configuration |
| `doc/` | design notes, the design review and the notes on design failures |
| `tests/` | tests of the sequencer and of the measurement code, and the planted faults |

## Results

«RESULTS»

## Use

`make test` is what CI runs: it builds the sequencer and the core's layout from source, runs the project's own tests, prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. `make demo` runs the whole chain at typical with the sequencer in d_cosim and prints the decoded bits. `make layout` draws the core into `build/layout/core.gds` and its picture into `doc/core_layout.png`.

Longer runs are make targets, run outside CI and recorded in `doc/`:

| Target | What it runs |
|---|---|
| `make offset-inuse` | the offset bench and the steady trip point on the same five seeds at ss_hot |
| `make offset-ffhot` | the offset bench for ten samples at ff_hot |
| `make crossings` | rfgain, stability, window and sleep at the crossings of the specification's ranges (`signoff/crossings/crossings.toml`) |
| `make headroom` | the branch headroom table at ss_cold, on the schematic core |

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, KLayout's Python module, Magic and Netgen (which signoff drives), the IHP SG13G2 kit under `$PDK_ROOT`, and pytest. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
