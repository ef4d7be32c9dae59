* gain_stage_out: last gain stage, sized for the detector's gate
.subckt gain_stage_out vdd vss in out en enb vbp
Xcore vdd vss in gate out en enb vbp gain_stage_out_core
Xfeedback out gate vss gain_stage_out_feedback
.ends gain_stage_out

* everything but the feedback resistor, so that the stability bench can break the loop
.subckt gain_stage_out_core vdd vss in gate out en enb vbp

* bias filter
* 50 kohm against the header's 18 pF gate and 0.6 pF to vdd
XRB vbp vbpf vss rppd w=0.5u l=12u b=7
XCB vbpf vdd cap_cmim w=20u l=20u

* header and switch
* 300 uA: 300 unit headers at the unit's 4 um per finger
XMH head vbpf vdd vdd sg13_lv_pmos w=1200u l=1u ng=300
* 120 um: about 10 mV at 300 uA
XMS rail enb head vdd sg13_lv_pmos w=120u l=0.13u ng=24
* 10 pF in two plates, 17 ohm at 915 MHz
XCR1 rail vss cap_cmim w=58u l=58u
XCR2 rail vss cap_cmim w=58u l=58u

* coupling
* 3 pF against the pair's larger input capacitance
XCI in gate cap_cmim w=45u l=45u

* complementary pair
* 300 uA in 150 um: gm near 9 mS against the detector's 0.5 pF, and a light load on stage 2
XMP out gate rail rail sg13_lv_pmos w=90u l=0.13u ng=18
XMN out gate foot vss sg13_lv_nmos w=60u l=0.13u ng=12

* foot switch
* Opens with the header's switch so that the keeper alone sets the output in sleep.
* as wide as the NMOS it serves, so its drop is a few mV
XMF foot en vss vss sg13_lv_nmos w=60u l=0.13u ng=12

* keeper
* A weak self-biased inverter holds the output near its window level in sleep, so the step
* into the detector's coupling cap at gate rise is tens of mV instead of about 0.4 V.
* long channels keep its crowbar current under 0.2 uA at ff_hot
XKP out out vdd vdd sg13_lv_pmos w=0.15u l=20u
XKN out out vss vss sg13_lv_nmos w=0.15u l=20u
Cw_out out vss 10f
.ends gain_stage_out_core

.subckt gain_stage_out_feedback out gate vss
* 4 kohm: a gate bias that settles in tens of ns, still 14 times the load's reactance
XRF out gate vss rppd w=1u l=16u
.ends gain_stage_out_feedback
