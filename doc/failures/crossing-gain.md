# RF gain under 40 dB at the hot low-supply crossings

`make crossings` (commit 518bbc4, doc/crossings.md) gave 38.1 dB at ff, 1.08 V, 70 C with fast passives and 39.8 dB at ss, 1.08 V, 70 C with fast passives, against the specification's 40 dB.

Cause: at 1.08 V every section loses about 1 dB against 1.32 V at the same branch current. `signoff sim signoff/crossings/crossings.toml rfgain --corner ff_hot_low,ss_hot_bcs,ff_hot --out build/signoff/t_cross` printed stage gains at 902 MHz of 6.98, 1.77 and 6.42 dB for the first, second and output stage at ff_hot_low, against 7.95, 2.66 and 7.44 dB at ff_hot. The second stage's upper section, which drives the output stage's 280-finger mirror through 4 pF, stays near 0 dB or below at every corner.

Fix: larger lower loads (2.5 kohm instead of 2.0 in `gain_stage`, 0.86 instead of 0.74 kohm in `gain_stage_out`), a 30 um upper device in `gain_stage` instead of 40 um, and the upper gate's bias at half the resistance with diodes of twice the width, which keeps the gate's level. The sizes come from scratch runs of the rfgain decks of the commands above and of `signoff sim signoff/wake.toml rfgain --corner tt,ss_hot,ss_cold --out build/signoff/t_rg3`, with the cells edited by a scratch script (`build/t_cr/var.py`, not kept) that also printed the margin of the lower devices (Vds less the model's saturation voltage at the operating point):

| Variant | ff_hot_low (dB) | ss_hot (dB) | ss_cold (dB) | Least lower-device margin at ss_hot (mV) |
|---|---|---|---|---|
| as built | 38.12 | 41.51 | 45.52 | 42 (output stage) |
| lower loads ×1.25 | 39.15 | 41.92 | 45.90 | not printed |
| lower loads ×1.35, upper gate bias | 40.03 | 41.87 | 45.61 | −3 (output stage in triode) |
| ×1.35 and ×1.15 (output stage), upper gate bias | 39.85 | 41.98 | 45.78 | 22 |
| the same with a 30 um upper device in `gain_stage` | 40.31 | 42.28 | 45.98 | 11 |
| ×1.25 and ×1.15 with the 30 um upper device (built) | 40.08 | 42.33 | 46.07 | 25 |

The built variant meets 40 dB at the four crossings with 0.08 dB to spare at ff_hot_low, and its lower devices keep at least 25 mV of saturation margin at the nominal operating point of every locked corner, against 42 mV before.
