# Crossings

The locked corners take the slow process at 1.08 V with slow passives, cold and hot, and the fast process at 1.32 V and 70 C with fast passives. The specification's ranges allow more combinations, and each block's shortest bench was run once at four of them, outside CI:

| Crossing | Process | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 70 | bcs |
| ss_hot_bcs | ss | 1.08 | 70 | bcs |
| ss_cold_bcs | ss | 1.08 | 0 | bcs |
| ff_hot_wcs | ff | 1.32 | 70 | wcs |

The slow-and-cold case at 1.08 V is the locked corner ss_cold, which CI runs on every bench.

    make crossings     (signoff sim signoff/crossings/crossings.toml rfgain stability window sleep
                        --corner ff_hot_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs -j 4 --out build/signoff/crossings)

The configuration `signoff/crossings/crossings.toml` includes `signoff/wake.toml` and adds the four corners, so the benches and the drawn core are the same as in CI. It ran on commit 518bbc4, whose cells are those of the CI run named in the README, except that its `chain` level still gave the RF stages the RF model, which the sleep column used.

| Crossing | rfgain gain_min_db | s11_max_db | stability pm_min_deg | window_us (extracted core) | sleep i_sleep_ua |
|---|---|---|---|---|---|
| ff_hot_low | **38.1** | −11.0 | 89.6 | 2.5 | 5.10 |
| ss_hot_bcs | **39.8** | −9.9 | 87.7 | 2.5 | 4.71 |
| ss_cold_bcs | 43.8 | −10.2 | 83.4 | 2.5 | 4.63 |
| ff_hot_wcs | 42.3 | −10.5 | 88.6 | 3.5 | 5.20 |

Every window decided correctly at the 5.5 us strobe, with the gate amplitude at 31.2 to 31.3 mV. The sleep current stays under 6 uA.

The RF gain missed the specification's 40 dB at ff_hot_low (38.1 dB) and at ss_hot_bcs (39.8 dB) in that run. Both are hot, at 1.08 V, where every section loses about 1 dB against 1.32 V. The gain stages then got larger lower loads, a narrower upper device in `gain_stage` and a stiffer bias on their upper gates (failure note "RF gain under 40 dB at the hot low-supply crossings"), and the RF benches were run again at the crossings on that design:

    signoff sim signoff/crossings/crossings.toml rfgain stability --corner ff_hot_low,ss_hot_bcs,ss_cold_bcs,ff_hot_wcs -j 1 --out build/signoff/v_cross

| Crossing | rfgain gain_min_db | s11_max_db | stability pm_min_deg |
|---|---|---|---|
| ff_hot_low | 40.08 | −10.92 | 94.4 |
| ss_hot_bcs | 41.04 | −9.88 | 88.1 |
| ss_cold_bcs | 44.82 | −10.19 | 82.1 |
| ff_hot_wcs | 44.36 | −10.79 | 99.1 |

Every crossing now meets 40 dB, ff_hot_low by only 0.08 dB. The stretch return loss is −9.9 dB at ss_hot_bcs, as before. The window and sleep columns of the first table were not run again, because the change moved no device of the core and the gain stages are switched off in sleep.
After the start-up change (the tree's second line, the charge return on the input stage's header line, the halved detector low-pass and the last stage's plate clamp; failure note "Chain start-up missed 2 us"), every column was run again on commit fab7d14:

    make crossings     (--out build/signoff/crossings)

| Crossing | rfgain gain_min_db | s11_max_db | stability pm_min_deg | window_us (extracted core) | sleep i_sleep_ua |
|---|---|---|---|---|---|
| ff_hot_low | 40.03 | −10.90 | 92.5 | 2.5 | 5.60 |
| ss_hot_bcs | 40.92 | −9.80 | 88.5 | 2.5 | 5.18 |
| ss_cold_bcs | 44.68 | −10.11 | 84.0 | 2.5 | 5.09 |
| ff_hot_wcs | 44.31 | −10.83 | 97.5 | 3.5 | 5.69 |

Every crossing meets 40 dB, ff_hot_low by 0.03 dB: the input stage's header now runs about 1.5% low on its own stacked line. Every window decided correctly at the 5.5 us strobe, with the gate amplitude at 30.9 to 31.3 mV, and the sleep current stays under 6 uA. The stretch return loss is −9.8 dB at ss_hot_bcs, as before.

After the RF stages were re-sized for the RF model, the tree made leaner and the match's shunt made a PMOS capacitor, every column was run again, with the window bench driving the core from the output stage's present source (`make crossings`, `--out build/signoff/crossings`; the window bench now comes from the crossings configuration itself, because the window row left the chain configuration):

| Crossing | rfgain gain_min_db | s11_max_db | stability pm_min_deg | window_us (extracted core) | sleep i_sleep_ua |
|---|---|---|---|---|---|
| ff_hot_low | 44.75 | −20.58 | 93.1 | 1.5 | 4.35 |
| ss_hot_bcs | 47.44 | −12.88 | 92.3 | 1.5 | 3.82 |
| ss_cold_bcs | 52.23 | −15.02 | 90.8 | 1.5 | 3.68 |
| ff_hot_wcs | 54.06 | −14.59 | 93.2 | 1.5 | 4.44 |

Every crossing meets 40 dB by at least 4.7 dB, the stretch return loss is met everywhere, every window decided correctly at the 5.5 us strobe with the gate amplitude at 31.3 to 31.4 mV, and the sleep current stays under 4.5 uA. The same RF bench on the pre-layout chain gives 41.22, 43.89, 48.67 and 49.86 dB (`make prelayout`, `build/signoff/prelayout_crossings`), so drawing the stages may cost at most 3.7 dB at ff_hot_low before the plan's 41 dB aim there is missed.
