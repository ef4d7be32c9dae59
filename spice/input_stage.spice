* input_stage: shunt-feedback inverter behind the RFIN DC block
.subckt input_stage vdd vss in out en enb vbp
Xcore vdd vss in gate out en enb vbp input_stage_core
Xfeedback out gate vss input_stage_feedback
.ends input_stage

* everything but the feedback resistor, so that the stability bench can break the loop
.subckt input_stage_core vdd vss in gate out en enb vbp

* bias filter
* 50 kohm against the header's 9 pF gate and 0.6 pF to vdd
XRB vbp vbpf vss rppd w=0.5u l=12u b=7
XCB vbpf vdd cap_cmim w=20u l=20u

* header and switch
* 150 uA: 150 unit headers, kept at the unit's 4 um per finger because wider fingers
* of this PMOS carry markedly less current per um
XMH head vbpf vdd vdd sg13_lv_pmos w=600u l=1u ng=150
* 60 um: about 10 mV at 200 uA
XMS rail enb head vdd sg13_lv_pmos w=60u l=0.13u ng=12
* 5 pF is 35 ohm at 915 MHz, well under the inverter's 1/gm
XCR rail vss cap_cmim w=58u l=58u

* dc block and matching shunt
* 2 pF block, 4 times the gate side's capacitance
XCI in gate cap_cmim w=37u l=37u
* 0.34 pF shunt: with the 52 nH series coil it forms an L match from 50 ohm
* to the stage's 1.6 kohm input (Miller loss and feedback)
XCS in vss cap_cmim w=15u l=15u

* inverter
* 5 um fingers; wider buys headroom at ss_cold but loses more gain to its own capacitance
XMP out gate rail rail sg13_lv_pmos w=60u l=0.13u ng=12 rfmode=1
XMN out gate vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
Cw_out out vss 5f
.ends input_stage_core

.subckt input_stage_feedback out gate vss
* 45 kohm: high enough that Rf/(1+A) adds little to the Miller loss at the input
XRF out gate vss rppd w=0.5u l=11u b=7
.ends input_stage_feedback
