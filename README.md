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

Figures from the CI run of commit 090e55f (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21), which took 19 min 44 s of wall time (143 CPU minutes) on 8 cores with nothing beside it. CI ended with SIGNOFF PASS for `signoff/core.toml` (DRC, LVS, extraction, the core's window row at every corner, and the planted layout fault caught) and SIGNOFF OPEN for `signoff/wake.toml`, whose only failures are the identification mode's rows, which stand in `signoff/pending` because that mode is not built yet. The worst of the corners tt, ss_hot (1.08 V, 70 C), ss_cold (1.08 V, 0 C) and ff_hot (1.32 V, 70 C):

| Row | Limit | Worst | At | Source | Status |
|---|---|---|---|---|---|
| RF voltage gain to the detector input, 902 to 928 MHz | at least 40 dB | 47.45 dB | ff_hot | RF stages with the kit's RF model, extracted core | met |
| Return loss (stretch) | at most -10 dB | -14.37 dB | ss_hot | same | met, gates nothing |
| Loop phase margin, input stage | at least 45 deg | 91.15 deg | ss_cold | same | met |
| Start-up after a full sleep | at most 2 us | 1.663 us | ff_hot | whole chain, quasi-static RF stages, extracted core | met |
| 0,1,0 at -60 dBm decoded, typical | 3 bits | 3 | tt | same; the quasi-static stages give 1.24 dB more small-signal gain than the RF model at tt | met |
| 0,1,0 at -60 dBm decoded, every corner | 3 bits | 3 | all corners | same; 1.06 to 1.24 dB more small-signal gain than the RF model | met |
| Window, the core configuration | at most 6 us | 1.5 us | all corners | extracted core | met |
| Offset sigma over the detector step, 40 samples at ss_hot | at most 0.1666 | 0.128 | ss_hot | extracted core | met |
| Sleep current, reference excluded | at most 6 uA | 4.440 uA | ff_hot | whole chain, quasi-static RF stages, extracted core | met |
| Average power, 6 us per 1 ms | at most 12 uW | 9.49 uW | tt | same | met |
| Model against the core, detector step at -60 dBm | at most 15% | 8.24% | ff_hot | model and extracted core | met |
| Sensitivity at a 1e-3 bit error rate (stretch) | at most -66 dBm | -85.24 dBm | ss_hot | model, noise from .noise | met, gates nothing |
| Identification mode, samples wrong, typical and every corner; samples checked | 0; 0; at least 8 | not built | | | pending |
| Identification-mode sensitivity at 200 kbps (stretch) | at most -66 dBm | not built | | | pending |
| Sequencer bench, failed checks | 0 | 0 | | cocotb on Icarus | met |
| Sequencer outputs unknown after reset | 0 | 0 | | Icarus | met |
| Route violations | 0 | 0 | | OpenROAD flow | met |
| Setup slack, slow and fast corners, 5% derate | at least 0 ns | 297.1 ns | | same | met |
| Hold slack, slow and fast corners, 5% derate | at least 0 ns | 0.196 ns | | same | met |

Every bench that includes the core simulates its extracted netlist (capacitance only, from Magic through signoff). signoff labels the chain configuration's rows "schematic", because the tree, the RF stages and the kit buffers around the core are not drawn. The RF stages take the kit's RF model (`rfmode=1`) in the AC benches and the quasi-static model inside the chain-level transients, whose decode, start-up, sleep and power rows therefore run with 1.06 to 1.24 dB more small-signal gain ahead of the detector than the gain row measures (`make gain-models`). With the RF model those transients stopped with 'timestep too small' at turn-offs or crawled at ss_cold in three recorded attempts (failure note "RF model stopped the chain's transients at turn-off"). At -60 dBm the output stage compresses, so the chain delivers 112.7 mV to the RF gate at ss_hot, 51.0 dB over 316 uV ("RF gain chain", "The gain the decode rows see"). The three planted faults of this configuration were caught in the same run: the gain stage's series switch on the wrong phase (sleep current), the detector's source-hold capacitor left out (model against the core) and the correlator comparing seven bits (sequencer bench).

The RF stages were re-sized for the RF model: the mirror devices moved from 0.15 um to 2 um fingers, copying a 1 um leg finger by width, and the upper devices to wide fingers, which took the gain from 42.2 to 47.5 dB at its worst corner. On a pre-layout chain with 20% more gate capacitance on every RF device and the coupling MIMs' bottom plates the gain is at least 43.9 dB at the locked corners and 41.2 dB at the crossings (`make prelayout`). The mirror tree's holding legs run at a half or a quarter of the unit current, which took the sleep current from 5.27 to 3.87 uA at tt and from 5.71 to 4.44 uA at ff_hot, and the match's shunt is a PMOS inversion capacitor whose oxide corner detunes it less than a MIM's area corner. The window row is judged once, by the core configuration, whose bench now drives the core from the output stage's present source. Start-up holds after 40 or more cycles of sleep (`make startup-gaps`). `doc/rf_chain.md` has the chain's figures, and the datasheet is `doc/datasheet.md`.

Most of CI's time is the chain bench (about 10 minutes a corner, the four corners side by side), the 40 offset samples at ss_hot (about 65 CPU minutes) and the core configuration's four window runs (about 7 minutes each).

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
