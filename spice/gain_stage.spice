* gain_stage: current-reused complementary stage with rppd feedback
.subckt gain_stage vdd vss in out en enb vbp
Xcore vdd vss in gate out en enb vbp gain_stage_core
Xfeedback out gate vss gain_stage_feedback
.ends gain_stage

* everything but the feedback resistor, so that the stability bench can break the loop
.subckt gain_stage_core vdd vss in gate out en enb vbp

* bias filter
* 50 kohm against the header's 6 pF gate
XRB vbp vbpf vss rppd w=0.5u l=12u b=7
XCB vbpf vdd cap_cmim w=20u l=20u

* header and switch
* 100 uA: 100 unit headers
XMH head vbpf vdd vdd sg13_lv_pmos w=400u l=1u ng=100
XMS rail enb head vdd sg13_lv_pmos w=40u l=0.13u ng=8
* 4 pF is 43 ohm at 915 MHz
XCR rail vss cap_cmim w=52u l=52u

* coupling
XCI in gate cap_cmim w=32u l=32u

* complementary pair
XMP out gate rail rail sg13_lv_pmos w=45u l=0.13u ng=9
XMN out gate vss vss sg13_lv_nmos w=30u l=0.13u ng=6
Cw_out out vss 5f
.ends gain_stage_core

.subckt gain_stage_feedback out gate vss
XRF out gate vss rppd w=0.5u l=38u
.ends gain_stage_feedback
