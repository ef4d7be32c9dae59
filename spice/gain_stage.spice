* gain_stage: current-reused complementary stage with rppd feedback
.subckt gain_stage vdd vss in out en enb vbp
Xcore vdd vss in gate out en enb vbp gain_stage_core
Xfeedback out gate vss gain_stage_feedback
.ends gain_stage

* everything but the feedback resistor, so that the stability bench can break the loop
.subckt gain_stage_core vdd vss in gate out en enb vbp

* bias filter
* 50 kohm against the header's 6 pF gate and 0.6 pF to vdd
XRB vbp vbpf vss rppd w=0.5u l=12u b=7
XCB vbpf vdd cap_cmim w=20u l=20u

* header and switch
* 100 uA: 100 unit headers at the unit's 4 um per finger
XMH head vbpf vdd vdd sg13_lv_pmos w=400u l=1u ng=100
* 40 um: about 10 mV at 100 uA, 70 nA of leakage at ff_hot
XMS rail enb head vdd sg13_lv_pmos w=40u l=0.13u ng=8
* 4 pF is 43 ohm at 915 MHz
XCR rail vss cap_cmim w=52u l=52u

* coupling
* 1.5 pF, several times the pair's input capacitance
XCI in gate cap_cmim w=32u l=32u

* complementary pair
* small so that the next stage's input loads the previous one lightly
XMP out gate rail rail sg13_lv_pmos w=45u l=0.13u ng=9
XMN out gate vss vss sg13_lv_nmos w=30u l=0.13u ng=6
Cw_out out vss 5f
.ends gain_stage_core

.subckt gain_stage_feedback out gate vss
* 20 kohm: light against the next stage's input at 915 MHz, and a bias that settles in tens of ns
XRF out gate vss rppd w=0.5u l=38u
.ends gain_stage_feedback
