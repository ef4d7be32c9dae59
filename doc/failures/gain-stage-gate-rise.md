# Gain stages far from their window state at gate rise

A scratch chain transient with EN low for 100 us (`build/gain/gaterise.sp`, at tt and ss_cold, committed detector) showed three faults after gate rise:

- The lower mirror device stays biased in sleep and discharges the lower drain and the 9.6 pF mid bypass to vss. At gate rise the mid node recharges through the upper device for more than 3 us, so the stage current and the output level are still moving at 4 us.
- The input coupling caps carry each previous stage's sleep-to-window step into the next stage's tee and filtered line. The filtered lines rose from 0.50 to 0.9 V and `vbgain` to 0.78 V at tt, and `vbgain` was still 38 mV high 1 us later (27 mV at ss_cold), against the 2%-in-1-us rule.
- The output holder of `gain_stage_out` rests 53 mV (tt) above the output's level in the first window and 0.14 V above it 4 us after gate rise, so about 0.9 pC crossed the detector's coupling cap and VBDET rose by 0.18 V.

Not fixed. Ways to try: a switch on en between the mid node and the lower load, so that the mid node and its bypass keep their charge in sleep; holding every stage output (not only the last) near its window level; and a holder calibrated against the real stage at each corner.
