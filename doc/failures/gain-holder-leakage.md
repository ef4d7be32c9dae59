# A weak holder loses to the upper device's leakage

The `gain_stage` outputs are held in sleep by `vhold`, a 0.25 uA line with 1.39 Mohm source resistance. At ff_hot the held outputs sat 82 to 123 mV below their window level (`build/gain2/run.sh gr.sp ff_hot`, before the fix). In sleep the upper device's gate is pulled to vss while its source, the mid node, is discharged by the still-biased mirror device, so the upper device leaks about 48 nA at 70 C with 0.85 V across it (`build/gain2/leak.sp`), and two stages pull the line down by more than 0.1 V.

Fix: an NMOS footer on en under each mirror's degeneration resistor opens the branch in sleep. The mid node then floats up until the upper device's leakage stops. The footer sits below the resistor while the bypass cap goes straight to vss, so it is outside the RF path. At ff_hot the held outputs are now 18 mV above their window level, from the rail switches' own leakage, and the stage outputs are within 9 mV 2 us after gate rise. The same footer on top of the degeneration cap cost 0.6 dB of chain gain.
