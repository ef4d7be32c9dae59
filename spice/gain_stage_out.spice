* gain_stage_out: last gain stage, sized for the detector's gate
.subckt gain_stage_out vdd vss in out en enb vbp
Xcore vdd vss in gate out en enb vbp gain_stage_out_core
Xfeedback out gate vss gain_stage_out_feedback
.ends gain_stage_out

* everything but the feedback resistor, so that the stability bench can break the loop
.subckt gain_stage_out_core vdd vss in gate out en enb vbp

* bias filter
XRB vbp vbpf vss rppd w=0.5u l=12u b=7
XCB vbpf vdd cap_cmim w=20u l=20u

* header and switch
* 300 uA: 300 unit headers
XMH head vbpf vdd vdd sg13_lv_pmos w=1200u l=1u ng=300
XMS rail enb head vdd sg13_lv_pmos w=120u l=0.13u ng=24
* 10 pF in two plates
XCR1 rail vss cap_cmim w=58u l=58u
XCR2 rail vss cap_cmim w=58u l=58u

* coupling
XCI in gate cap_cmim w=45u l=45u

* complementary pair
XMP out gate rail rail sg13_lv_pmos w=120u l=0.13u ng=24
XMN out gate vss vss sg13_lv_nmos w=80u l=0.13u ng=16
Cw_out out vss 10f
.ends gain_stage_out_core

.subckt gain_stage_out_feedback out gate vss
XRF out gate vss rppd w=1u l=16u
.ends gain_stage_out_feedback
