* gain_stage: current-reused stage, two common-source sections on one branch current
.subckt gain_stage vdd vss in out en enb vbgain dis vhold

* bias filter and tee
XRB vbgain vbf vss rppd w=0.5u l=10u b=3
XCB vbf vss cap_cmim w=20u l=20u
XRT vbf gate1 vss rppd w=0.5u l=25u b=3

* coupling
* 2 pF, about 10 times the lower gate's capacitance with the RF model
XCI in gate1 cap_cmim w=37u l=37u

* lower section
* mirror device: 96 fingers of the tree leg's 0.15 um finger, 1 uA each
XM1 drain1 gate1 source1 vss sg13_lv_nmos w=14u l=0.13u ng=14 rfmode=1
* 1.0 kohm, 1/96 of the leg's: 0.1 V of degeneration cuts the mirror's mismatch by 2.5
XRS source1 foot vss rppd w=2u l=7.6u
XCS source1 vss cap_cmim w=80u l=80u
* Opens the branch in sleep, so that the upper device's leakage cannot pull the held
* output down. It sits under the degeneration resistor, out of the RF path.
XMK foot en vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* 2.5 kohm: 0.25 V at 100 uA. At 2.0 kohm the chain fell to 38.1 dB at ff, 1.08 V, 70 C
* with fast passives; at 2.7 kohm the lower device left saturation at ss_hot.
XRL mid drain1 vss rppd w=1u l=9.3u
* 9.6 pF is 18 ohm at 915 MHz
XCM mid vss cap_cmim w=80u l=80u

* upper gate bias
* Two diodes of the upper device's length hold its gate near two vgs, so the mid node
* and the lower drain follow the threshold rather than the supply.
XCC drain1 gate2 cap_cmim w=32u l=32u
XMDS divtop dis rail vdd sg13_lv_pmos w=1u l=0.13u
* Half the resistance and twice the diodes' width keep the gate's level and halve its
* impedance, which ends the sections' ring at gate rise (the lower drain reaches the upper
* gate through the coupling cap, and at a few MHz the upper device follows as a source follower).
XRD divtop gate2 vss rppd w=0.5u l=15u b=1
XMD1 gate2 gate2 diode vss sg13_lv_nmos w=0.3u l=0.13u
XMD2 diode diode vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDG gate2 dis vss vss sg13_lv_nmos w=0.3u l=0.13u

* upper section
* 30 um: less capacitance on the lower drain and the output than 40 um, for 0.5 dB more
* at the low-supply crossings, at the cost of about 10 mV of the lower device's margin
XM2 out gate2 mid vss sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
* 3.6 kohm: 0.35 V at 100 uA, the output level that vhold copies
XRU rail out vss rppd w=1u l=13.58u
Cw_out out vss 5f

* switch and rail
XMS rail enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XCR rail vss cap_cmim w=52u l=52u

* sleep hold
* The output is the next stage's coupling plate. Held at its window level, it hands
* no charge to the next stage's bias line at gate rise.
XMHN out dis vhold vss sg13_lv_nmos w=0.3u l=0.13u
XMHP out en vhold vdd sg13_lv_pmos w=0.3u l=0.13u
.ends gain_stage
