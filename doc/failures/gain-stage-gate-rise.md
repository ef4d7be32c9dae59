# Gain stages far from their window state at gate rise

A chain transient with EN low for 100 us (`build/gain/gaterise.sp`, tt and ss_cold) showed three faults after gate rise. The lower mirror device discharged the lower drain and the 9.6 pF mid bypass to vss in sleep, so the mid node recharged through the upper device for more than 3 us. The input coupling caps carried each previous stage's sleep-to-window step into the next stage's tee and filtered line, which took `vbgain` from 0.50 to 0.78 V at tt, still 38 mV high 1 us later. The output holder of `gain_stage_out` rested 53 mV above the output's level, so about 0.9 pC crossed the detector's coupling cap and VBDET rose by 0.18 V.

The largest single kick came from the input stage. Its output falls to about 0 V in sleep and rises to 0.49 V at gate rise, which pushes 1 pC through the first stage's 2 pF coupling cap. The degenerated gain leg (see "One tree finger sets every gain stage's current") recovers from such a kick with a time constant of about 2 us, so any net charge into `vbgain` outlasts the start-up budget.

Fix, first cut:

- `gain_stage_out` drives its output plate through 7.8 pF, and the plate rests at vss through 12.6 kohm. The detector's coupling cap then sees no DC step at all, and the stage's slow settling reaches it only as a derivative.
- The two `gain_stage` outputs are held in sleep at `vhold`, an always-on replica line (0.25 uA through 1.39 Mohm from vdd), and the input stage's output at `vhold1` (0.56 uA into one 0.15 um finger at the input NMOS's density). The input stage has a footer switch so that its NMOS draws nothing from the held output.
- A footer switch under each `gain_stage` mirror's degeneration resistor opens the branch in sleep (see "A weak holder loses to the upper device's leakage").

A scratch chain transient (`build/gain2/gr.sp`, 100 us of sleep, `build/gain2/run.sh gr.sp CORNER`) now shows the stage outputs within 9 mV of their 6 us values 2 us after gate rise at tt, ss_hot, ss_cold and ff_hot, and `vbgain` within 5 mV. The mid nodes still discharge in sleep. A keeper switch between the lower load and the lower drain held them, but its capacitance on the lower drain cost 3 dB of chain gain at ff_hot, so it was taken out. The held plates sit within 7 mV of their window levels at tt and within 50 mV at the other corners, which is far from the 7 mV that a directly coupled detector plate would need, hence the output stage's decoupled plate.
