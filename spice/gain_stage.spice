* gain_stage: current-reused stage, two common-source sections on one branch current
.subckt gain_stage vdd vss in out en enb vbgain

* bias filter and tee
* The input coupling cap hands its sleep-to-window step to this filter at gate rise.
XRB vbgain vbf vss rppd w=0.5u l=10u b=3
XCB vbf vss cap_cmim w=20u l=20u
XRT vbf gate1 vss rppd w=0.5u l=25u b=3

* coupling
* 1.5 pF, about 10 times the lower gate's capacitance with the RF model
XCI in gate1 cap_cmim w=32u l=32u

* lower section
* mirror device: 96 fingers of the tree leg's 0.15 um finger, 1 uA each
XM1 drain1 gate1 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=96 rfmode=1
* 2.4 kohm: 0.23 V at 96 uA
XRL mid drain1 vss rppd w=1u l=9u
* 9.6 pF is 18 ohm at 915 MHz, well under the upper device's 1/gm
XCM mid vss cap_cmim w=80u l=80u

* upper gate bias
* Two diodes of the upper device's length hold its gate near two vgs, so the mid node
* and the lower drain follow the threshold rather than the supply.
XCC drain1 gate2 cap_cmim w=32u l=32u
XRD rail gate2 vss rppd w=0.5u l=30u b=3
XMD1 gate2 gate2 diode vss sg13_lv_nmos w=0.3u l=0.13u
XMD2 diode diode vss vss sg13_lv_nmos w=0.3u l=0.13u

* upper section
XM2 out gate2 mid vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
* 3.3 kohm: 0.32 V at 96 uA
XRU rail out vss rppd w=1u l=12.5u
Cw_out out vss 5f

* switch and rail
* 40 um: about 10 mV at 100 uA
XMS rail enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XCR rail vss cap_cmim w=52u l=52u
.ends gain_stage
