* chain: the whole analog IP with its switch drivers
.subckt chain vdd vss rfin iref vbdet vthr en_in dis_in smp_in dout

* bias
XBIAS vdd vss iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree

* RF gain chain
* The chain-level transients run the stages' quasi-static twins (the same drawing, rfmode=0),
* because with the kit's RF model ngspice stopped them with 'timestep too small' at turn-offs
* or crawled at ss_cold whatever the integration. The AC benches run the stages themselves,
* and the twins give 3.9 to 4.4 dB less gain than the RF model (make gain-models), so the
* transients are judged with less gain than the gain row. gin closes the input stage's loop.
XIN vdd vss rfin rf1 en enb vbp dis vhold1 gin gin input_stage_qs
XG1 vdd vss rf1 rf2 en enb vbgain dis vhold gain_stage_qs
XG2 vdd vss rf2 rf3 en enb vbgain dis vhold gain_stage_qs
XG3 vdd vss rf3 rf4 en enb vbgain dis vhold gain_stage_out_qs

* detector, replica, preamp, latch
XCORE vdd vss rf4 vbdet vthr vbn en enb dis smp q qb vpark vcas core

* switch drivers
* buf_4 and inv_4: each gate line fans out to about 20 switch gates and runs the length of the chain
XDEN en en_in vdd vss sg13g2_buf_4
XDENB enb en_in vdd vss sg13g2_inv_4
XDDIS dis dis_in vdd vss sg13g2_buf_4
XDSMP smp smp_in vdd vss sg13g2_buf_2
XDOUT dout q vdd vss sg13g2_buf_1

* wire loads between blocks: the floorplan's routes at 0.1 fF per um (make floorplan)
* switch drives, from the drivers under the middle of the row: 758, 755, 695 and 85 um
Cw_en en vss 76f
Cw_enb enb vss 75f
Cw_dis dis vss 69f
Cw_smp smp vss 8.5f
* RF nets, pin to pin: 12, 12, 12 and 55 um, and the input stage's loop join 1.3 um
Cw_rf1 rf1 vss 1.2f
Cw_rf2 rf2 vss 1.2f
Cw_rf3 rf3 vss 1.2f
Cw_rf4 rf4 vss 5.5f
Cw_gin gin vss 0.1f
* bias lines from the tree: 770, 802, 826, 833, 908, 874, 897 and 666 um
Cw_vbp vbp vss 77f
Cw_vbgain vbgain vss 80f
Cw_vbn vbn vss 83f
Cw_vbdet vbdet vss 83f
Cw_vcas vcas vss 91f
Cw_vpark vpark vss 87f
Cw_vhold vhold vss 90f
Cw_vhold1 vhold1 vss 67f

* Bias lines and switch drives run in channels of their own with a vss track between,
* so only 0.005 fF per um of parallel run couples them: 415 um for vbdet, 269 um for vbgain
* and 414 um for vbn.
Cc_vbdet_en vbdet en 2.1f
Cc_vbdet_enb vbdet enb 2.1f
Cc_vbdet_dis vbdet dis 2.1f
Cc_vbgain_en vbgain en 1.3f
Cc_vbgain_enb vbgain enb 1.3f
Cc_vbgain_dis vbgain dis 1.3f
Cc_vbn_en vbn en 2.1f
Cc_vbn_enb vbn enb 2.1f
Cc_vbn_dis vbn dis 2.1f
.ends chain
