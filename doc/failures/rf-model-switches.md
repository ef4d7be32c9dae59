# The RF model on the switches stopped the start-up transient

The sleep-hold switches, the upper-gate diodes and pull-down, the plate clamp and the input stage's hold switches sit on RF nodes, so they were first put on the kit's RF model too. The startup bench then stopped with 'timestep too small' at a turn-off at tt and ff_hot, and at ss_cold it took steps too short for the table to record, so that the post script refused a time column that does not increase (scratch runs on the first cut of the stages, gear at reltol 1e-4). The sleep bench at tt stopped at gate rise with the input stage's hold switches on the RF model.

Cause: the RF model's internal states, which also stop the chain-level transients of the RF stages themselves (failure note "RF model stopped the chain's transients at turn-off").

Fix: these devices stay on the quasi-static model. They are off, or carry only bias current, in the window, and the RF model on them moved the gain by less than 0.1 dB.
