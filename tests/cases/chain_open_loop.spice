* Test input: spice/chain.spice with the input stage's loop left open (fb on a net of its own)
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
XIN vdd vss rfin rf1 en enb vbp dis vhold1 gin fb_open input_stage_qs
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

* wire loads
Cw_en en vss 60f
Cw_enb enb vss 60f
Cw_dis dis vss 30f
Cw_smp smp vss 10f
Cw_rf1 rf1 vss 5f
Cw_rf2 rf2 vss 5f
Cw_rf3 rf3 vss 5f
Cw_rf4 rf4 vss 10f
Cw_gin gin vss 1f
.ends chain
