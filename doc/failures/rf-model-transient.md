# RF model stopped the chain's transients at turn-off

The chain-level transients (chain, startup, sleep, power, turnon, power_blocks) were to run the RF stages on the kit's RF model (`rfmode=1`), the model of the gain row, so that the decode rows see the gain that the gain row measures. The first build could not, because three of thirteen chain-level runs of one CI run stopped with 'timestep too small' at a turn-off, and the chain level took the stages quasi-static (`rf=0`). Those stages had fingers of 0.15 um, and the quasi-static stages gave 16 dB more gain than the RF model. The re-sized stages (2 um mirror fingers, wide upper fingers) give only about 1.2 dB more, so the question was tried again on them, in three recorded attempts. The runs below are scratch copies of the bench decks with the integration edited, not kept. "Perturbed runs" are one deck run with the window start (sleep bench) or the clock's phase (chain bench) moved in five steps at each of the four corners, which moves the time points without changing the circuit.

| Attempt | Integration | Result |
|---|---|---|
| 1 | the configuration's gear, reltol 1e-4 (5e-4 in the chain bench) | sleep at ff_hot stopped at its window's turn-off (7.0013 us, node xip.vhold) on the first cut of the stages; 4 of 20 perturbed sleep runs stopped, all at ff_hot. The chain at ss_cold did not finish in signoff's 30 minutes: one copy of the deck advanced 0.12 us in 11 minutes, and 5 of 5 perturbed runs of the deck's first 9.25 us were still running after 15 minutes. On the final stages sleep, startup and the chain ran through at tt, ss_hot and ff_hot, the chain at ss_cold again did not finish in 30 minutes, and power at ff_hot stopped at its turn-off (11.0 us, xsrc.coil). |
| 2 | trapezoidal, reltol 1e-4 and 5e-4 | no perturbed sleep run stopped (0 of 20). The chain stopped at tt (9.50 us, the second gate rise, xip.xg3.gate1), at ss_cold (9.00 us, xip.vhold) and at ff_hot (2.55 us, the first gate rise, in the source's coil), and decoded 0, 1, 0 at ss_hot. With xmu=0.45 the chain stopped at tt at 8.50 us; with gear of first order (maxord=1) it stopped at 0.1 ns. |
| 3 | a larger charge tolerance (chgtol 5e-14 and 1e-13 instead of 1e-14), with gear and with the trapezoidal rule | the crawl went away: the first 9.25 us of the chain deck at ss_cold took 8 to 13 s. With gear the whole chain ran through and decoded 0, 1, 0 at tt and ss_cold on the first cut (14 and 16 CPU minutes), but the deck's first 9.25 us stopped at the first turn-off in 5 of 5 perturbed runs at ss_hot, on the final stages the chain stopped at tt at the first turn-off (8.50 us, xip.xg3.gate1), and 4 of 20 perturbed sleep runs still stopped at ff_hot. With the trapezoidal rule every one of 20 perturbed chain runs stopped before 9.25 us. |

A reltol of 1e-5 with gear let every perturbed sleep run through, but it would take the chain bench several times over the CI budget. A node shunt (`rshunt` 1e9 and 1e12) and a larger gmin (1e-10) left 4 or 5 of 20 perturbed sleep runs stopping.

Cause: the RF card's compiled model, in this ngspice. In the stops the internal states of the non-quasi-static model (the spline and implicit-equation nodes that ngspice saves with the device) of the output stage's lower device and the second stage's upper device swing first, within a few picoseconds of the step falling at a turn-off or gate-rise edge. A copy of the model files with the RF card's non-quasi-static switch, gate, bulk and junction resistances and its extra charge width set to the quasi-static card's values still stopped 4 of 20 perturbed sleep runs, while the quasi-static card stopped none. With only the upper devices quasi-static no perturbed sleep run stopped, and with only the lower devices quasi-static 4 of 20 did. The charge tolerance points at the same states: under the default 1e-14 C their truncation error holds the step far below the circuit's own time constants at ss_cold, and 5e-14 C lifts it.

Fix: the chain level instantiates the RF stages with `rf=0` again, so every chain-level transient runs them quasi-static, and the AC benches keep the RF model. The stages take `rf` as a parameter, `rfgain` passes its own `rf` to them, and `make gain-models` prints the gain with both models. The quasi-static stages give 1.24, 1.06, 1.18 and 1.23 dB more gain than the RF model at tt, ss_hot, ss_cold and ff_hot (54.77 against 53.53, 54.90 against 53.83, 59.76 against 58.58 and 48.68 against 47.45 dB, `make gain-models`, `build/signoff/gain_models`), and the README and the datasheet print that difference beside every decode figure. The detector's RF transistor, inside the drawn core, keeps the RF model everywhere.

Once the stages were drawn, their extracted netlists were tried once more in the start-up bench, with the stages on the RF model in place of their quasi-static twins (scratch copies of the `make startup-gaps` decks with a full sleep). At tt the run did not finish in 30 minutes, where the twins' run takes 5.3 CPU minutes, and at ss_hot it ran through in 11 minutes but with steps too short for its table to record, so the post script refused a time column that does not increase. The chain-level transients therefore run the twins ("RF gain chain", RF model and the transients).

