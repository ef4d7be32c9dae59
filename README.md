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
| `layout/` | one KLayout script per block (`input_stage.py`, `gain_stage.py`, `gain_stage_out.py`, `core.py`, `bias_tree.py`), the rows and wiring they share (`rows.py`) and the floorplan (`floorplan.py`) |
| `rtl/` | `wake_seq`, the sequencer with its start-frame correlator, and its d_cosim wrapper |
| `model/` | the numpy and scipy model of the detector step, offset, noise, error rate and yield, with its command bench |
| `flow/` | the script around the stock OpenROAD flow that routes the sequencer |
| `xschem/` | the cells' symbols and the chain's top schematic |
| `benches/` | ngspice testbenches and the post script that reads their tables |
| `signoff/` | the four sign-off configurations (`wake`, `core`, `rf`, `tree`), the locked limits, the pending list and the crossings configuration |
| `doc/` | design notes, the design review and the notes on design failures |
| `tests/` | the sequencer's benches, tests of the measurement and model code, and the planted faults |

## Results

Figures from the CI run of commit b3bd113 (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-22), which took 30 min 12 s of wall time (about 224 CPU minutes) on 8 cores, with a `make turnon` at the lowest priority beside it; the run before it (commit a62323b, whose two fault builds failed in 4 s) took 30 min 51 s with nothing beside it. CI ended with SIGNOFF PASS for `signoff/core.toml` (the core and the tree drawn, the window row at every corner, the planted layout fault caught), for `signoff/rf.toml` (the three RF stages drawn, the extracted gain, stability and return-loss rows at every corner, the planted layout fault caught) and for `signoff/tree.toml` (the tree drawn, the sleep-current row at every corner), and SIGNOFF OPEN for `signoff/wake.toml`, whose only failures are the identification mode's rows, which stand in `signoff/pending` because that mode is not built yet. Every block is drawn, DRC-clean and LVS-matched, so every row below is judged on extracted blocks ("extracted"), with estimated loads on the nets between blocks from the floorplan (`make floorplan`, "Layout"). The worst of the corners tt, ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C):

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| RF voltage gain to the detector input, 902 to 928 MHz | at least 40 dB | 47.54 dB | ff_hot | extracted, RF stages on the kit's RF model | met |
| RF gain with the RF stages drawn (`signoff/rf.toml`) | at least 40 dB | 47.54 dB | ff_hot | extracted | met |
| Return loss (stretch), both configurations | at most -10 dB | -16.55 dB | ss_hot | extracted | met, gates nothing |
| Loop phase margin, input stage, both configurations | at least 45 deg | 90.83 deg | ss_cold | extracted | met |
| Start-up after a full sleep | at most 2 us | 1.567 us | ff_hot | extracted, the RF stages' quasi-static twins | met |
| 0,1,0 at -60 dBm decoded, typical | 3 bits | 3 | tt | same; the twins give 4.10 dB less gain than the RF model at tt | met |
| 0,1,0 at -60 dBm decoded, every corner | 3 bits | 3 | all corners | same; 3.93 to 4.41 dB less gain than the RF model | met |
| Window, the core configuration | at most 6 us | 1.5 us | all corners | extracted core and tree | met |
| Offset sigma over the detector step, 40 samples at ss_hot | at most 0.1666 | 0.127 | ss_hot | extracted core and tree | met |
| Sleep current, reference excluded, analog chain, both configurations | at most 6 uA | 4.461 uA | ff_hot | extracted, the twins | met |
| Average power of the analog chain, 6 us per 1 ms | at most 12 uW | 9.57 uW | tt | same | met |
| Model against the core, detector step at -60 dBm | at most 15% | 8.14% | ff_hot | model and extracted core | met |
| Sensitivity at a 1e-3 bit error rate (stretch) | at most -66 dBm | -84.62 dBm | ss_hot | model, noise from .noise on the extracted chain | met, gates nothing |
| Identification mode, samples wrong, typical and every corner; samples checked | 0; 0; at least 8 | not built | | | pending |
| Identification-mode sensitivity at 200 kbps (stretch) | at most -66 dBm | not built | | | pending |
| Sequencer bench, failed checks | 0 | 0 | | cocotb on Icarus | met |
| Sequencer outputs unknown after reset | 0 | 0 | | Icarus | met |
| Route violations | 0 | 0 | | OpenROAD flow | met |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 297.1 ns | | same | met |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.196 ns | | same | met |

The RF stages carry the kit's RF model (`rfmode=1`) on every carrier device, and the AC benches run them so. With that model ngspice stopped the chain-level transients at turn-offs or crawled, in three recorded attempts on the schematics and once more on the drawn stages (failure note "RF model stopped the chain's transients at turn-off"), so the chain-level transients run each stage's quasi-static twin: the same drawing with `rfmode=0`. On the extracted stages the twins give 3.93 to 4.41 dB less gain than the RF model at every corner (`make gain-models`, which `make test` runs and which fails if the two agree within 0.5 dB), so the decode, start-up, sleep and power rows are judged with less gain ahead of the detector than the gain row measures. The five planted faults were caught in the same run: the gain stage's series switch on the wrong phase, in its drawing and its schematic (sleep current), the detector's source-hold capacitor left out (model against the core), the correlator comparing seven bits (sequencer bench), the replica gate's vias left out of the core's drawing (LVS of `signoff/core.toml`) and the input stage's DC block left off its gate strap (LVS of `signoff/rf.toml`).

Drawing the rest of the chain cost no gain overall. Every section keeps more gain than its pre-layout budget: the wiring costs about 1 dB in the input stage and 2.0 to 2.3 dB in the gain stages, and signoff simulates the drawn RF transistors finger by finger with less gate resistance, which gives about as much back. The extracted chain gives 53.72 / 53.72 / 58.72 / 47.54 dB at tt / ss_hot / ss_cold / ff_hot against 53.53 / 53.83 / 58.58 / 47.45 dB with the stages as schematics (CI of commit 090e55f), and at least 44.78 dB at the crossings (`make crossings`), against design targets of 42 and 40.5 dB. The drawn tree draws about 25 nA more than its schematic. Start-up holds after 30 or more cycles of sleep (`make startup-gaps`). `doc/layout.md` has the floorplan, the node capacitances and each section's gain, `doc/rf_chain.md` the chain's figures, and the datasheet is `doc/datasheet.md`.

Most of CI's time is the chain bench, the critical path: 24 to 27 minutes a corner on the drawn chain, the four corners side by side, about twice the schematic chain's time, because signoff simulates every drawn finger as a device of its own (the input stage alone has 283, 150 of them the header's fingers and 90 the shunt's). The 40 offset samples at ss_hot take about 65 CPU minutes, the core configuration's four window runs about 11 minutes each and the start-up bench about 10 minutes a corner, all beside the chain runs.

## Use

`make test` is what CI runs: it builds the sequencer and every block's layout from source, runs the project's own tests, netlists the xschem top level and compares it with `spice/chain.spice` in Netgen, compares the RF stages with their quasi-static twins (`make gain-models`), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. `make demo` runs the whole chain at typical with the sequencer in d_cosim and prints the decoded bits. `make layout` draws every block into `build/layout/` (with the RF stages' twins and their schematics in `build/spice/`) and its picture into `doc/`, and `make floorplan` places the drawn blocks and prints the routes between them.

Longer runs are make targets, run outside CI and recorded in `doc/`:

| Target | What it runs |
|---|---|
| `make gain-models` | the RF gain at every corner with the RF stages on the kit's RF model beside their quasi-static twins, which the chain-level transients run; part of `make test` |
| `make prelayout` | rfgain on the pre-layout chain (20% more gate capacitance on every RF device, the coupling MIMs' bottom plates) beside the plain chain, on the schematics, at the corners and the crossings |
| `make offset-inuse` | the offset bench and the steady trip point on the same five seeds at ss_hot |
| `make offset-ffhot` | the offset bench for ten samples at ff_hot |
| `make crossings` | rfgain, stability, window and sleep at the crossings of the specification's ranges (`signoff/crossings/crossings.toml`) |
| `make headroom` | the branch headroom table at ss_cold, on the schematic core |
| `make turnon` | the startup and turn-on benches with the tree on and gated with EN, at tt, ss_hot and ss_cold |
| `make startup-gaps` | the startup bench after 1 to 500 us of sleep instead of a full one, at every corner |
| `make step-levels` | the detector step at five carrier amplitudes on the extracted core, at tt and ss_hot |
| `make power-blocks` | sleep current and window charge of each block at tt |
| `make datasheet-plots` | the datasheet's plots from a whole run and the two targets above |
| `make flow` | the OpenROAD flow on the sequencer, and the routed block's picture |

The project needs `signoff`, the sign-off command installed on this machine, besides ngspice 45 with XSPICE and d_cosim, Icarus Verilog, Yosys with read_slang, KLayout and its Python module, Magic and Netgen (which signoff drives), xschem, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`, and the Python packages in `requirements.txt` (pytest, cocotb, numpy, scipy, matplotlib). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
