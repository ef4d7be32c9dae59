* gain_stage_out: last current-reused stage, sized for the detector's gate
.subckt gain_stage_out vdd vss in out en enb vbgain dis

* bias filter and tee
XRB vbgain vbf vss rppd w=0.5u l=10u b=3
XCB vbf vss cap_cmim w=20u l=20u
XRT vbf gate1 vss rppd w=0.5u l=25u b=3

* coupling
* 3 pF, about 7 times the lower gate's capacitance with the RF model
XCI in gate1 cap_cmim w=45u l=45u

* lower section
* mirror device: 280 fingers of the tree leg's 0.15 um finger, 1 uA each
XM1 drain1 gate1 vss vss sg13_lv_nmos w=42u l=0.13u ng=280 rfmode=1
* 0.8 kohm: 0.22 V at 280 uA
XRL mid drain1 vss rppd w=1u l=3u
XCM mid vss cap_cmim w=80u l=80u

* upper gate bias
* Diodes as in gain_stage. In sleep the divider is opened at the top and the gate is
* pulled to vss, so that the stack draws nothing from the holder below.
XCC drain1 gate2 cap_cmim w=45u l=45u
XMDS divtop dis rail vdd sg13_lv_pmos w=1u l=0.13u
XRD divtop gate2 vss rppd w=0.5u l=30u b=3
XMD1 gate2 gate2 diode vss sg13_lv_nmos w=0.3u l=0.13u
XMD2 diode diode vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDG gate2 dis vss vss sg13_lv_nmos w=0.3u l=0.13u

* upper section
* 80 um: gm near 5 mS at 280 uA against the detector's gate through its coupling cap
XM2 out gate2 mid vss sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=1
* 1.1 kohm: 0.31 V at 280 uA
XRU rail out vss rppd w=1u l=4.2u
Cw_out out vss 10f

* switch and rail
* 120 um: about 10 mV at 300 uA
XMS rail enb vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
XCR1 rail vss cap_cmim w=58u l=58u
XCR2 rail vss cap_cmim w=58u l=58u

* sleep holder
* The output drives the detector's coupling cap, whose charge would reach VBDET at gate rise.
* An always-on copy of the output section at 1/280 of the current sets the output's window
* level, and a transmission gate ties the output to it in sleep.
XMHS hrail vss vdd vdd sg13_lv_pmos w=0.43u l=0.13u
XRHU hrail hold vss rppd w=1u l=58.8u b=19
XM2H hold hgate2 hmid vss sg13_lv_nmos w=0.3u l=0.13u
XRHL hmid hdrain1 vss rppd w=1u l=42u b=19
XM1H hdrain1 vbf vss vss sg13_lv_nmos w=0.15u l=0.13u
XRHD hrail hgate2 vss rppd w=0.5u l=30u b=39
XMHD1 hgate2 hgate2 hdiode vss sg13_lv_nmos w=0.3u l=0.13u
XMHD2 hdiode hdiode vss vss sg13_lv_nmos w=0.3u l=0.13u
XMHN out dis hold vss sg13_lv_nmos w=0.3u l=0.13u
XMHP out en hold vdd sg13_lv_pmos w=0.3u l=0.13u
.ends gain_stage_out
