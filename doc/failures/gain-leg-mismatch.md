# One tree finger sets every gain stage's current

All three gain stages mirror a single 0.15 um by 0.13 um NMOS finger in the bias tree. Its threshold sigma is about 28 mV, and at 1 uA (moderate inversion, gm/I about 15 /V) that moves the stage currents by roughly 25%. Five mismatch samples of `gain_stage` at ss_cold (`mos_ss_mismatch`, seeds 1 to 5) gave branch currents of 100, 75, 102, 48 and 109 uA against 90 uA nominal, and stage gains from 5.2 to 11.7 dB. Because every stage copies the same finger, the errors add in the chain.

A leg of more fingers at the same density costs sleep current, and longer or wider fingers barely help: the current sigma goes with gm/I over the square root of the area, and at a fixed 1 uA a larger finger sits deeper in weak inversion.

Fix: source degeneration. The leg finger has 100 kohm (0.1 V) under it, and each stage's mirror device has the same drop on a resistor ratioed to it (1.0 kohm for 96 fingers, 356 ohm for 280), bypassed by MIM caps at 915 MHz. The same five seeds (`build/gain2/mc/run.sh final`, decks in `build/gain2/mc/final_s*`) now give 95.7, 85.7, 94.8, 73.9 and 100.5 uA against 90.6 uA, about 10% sigma, and stage gains from 8.4 to 10.4 dB (9.8 dB nominal). The drop is taken from the lower load (2.4 to 2.0 kohm), which costs about 0.4 dB a stage.

The stages now copy a leg of one 1 um finger on 200 kohm (0.2 V), whose threshold sigma is about 11 mV, so one sigma moves every stage's current by about 4% (failure note "Narrow fingers cost the gain stages 16 dB under the RF model"). Five mismatch seeds of the whole chain at ss_hot give 89 to 104 uA against 97 uA in the first stage (doc/rf_chain.md, "Mismatch").
