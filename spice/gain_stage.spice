* gain_stage: current-reused stage, two common-source sections on one branch current
.subckt gain_stage vdd vss in out en enb vbgain dis vhold

* cap_cmim: the first terminal is the top plate, the second the Metal5 bottom plate

* bias filter and tee
XRB vbgain vbf vss rppd w=0.5u l=10u b=3
* 5 pF holds the gate rise's charge step here. Each coupling cap hands the stage's
* own filter about C_in times the step of its plate, and on a line of a few pF
* the gain leg (about 0.4 Mohm) took more than 3 us at ss_cold to put it back.
XCB vbf vss cap_cmim w=58u l=58u
XRT vbf gate1 vss rppd w=0.5u l=25u b=3

* coupling
* 0.73 pF, about 20 times the lower gate with the RF model
XCI in gate1 cap_cmim w=22u l=22u

* lower section
* mirror device: five 2 um fingers at 10 uA/um against the leg's 1 uA/um
XM1 drain1 gate1 source1 vss sg13_lv_nmos w=10u l=0.13u ng=5 rfmode=1
* 0.9 kohm: its drop (0.09 V) is what is left of the leg's 0.2 V degeneration
* above M1's higher gate voltage, and sets 100 uA at tt
XRS source1 foot vss rppd w=2u l=6.69u
* 9.6 pF as two MIMs, because one MIM may hold at most 5625 um2 (MIM.g)
XCS1 source1 vss cap_cmim w=56.57u l=56.57u
XCS2 source1 vss cap_cmim w=56.57u l=56.57u
* Opens the branch in sleep, so that the upper device's leakage cannot pull the held
* output down. It sits under the degeneration resistor, out of the RF path.
XMK foot en vss vss sg13_lv_nmos w=40u l=0.13u ng=8
* 1.62 kohm: the most that leaves M1 60 mV out of triode at ss_cold
XRL mid drain1 vss rppd w=1u l=6.03u
* 9.6 pF is 18 ohm at 915 MHz, two MIMs as for the source
XCM1 mid vss cap_cmim w=56.57u l=56.57u
XCM2 mid vss cap_cmim w=56.57u l=56.57u

* upper gate bias
* Two diodes of the upper device's length hold its gate near two vgs, so the mid node
* and the lower drain follow the threshold rather than the supply. At the slow corners
* they hold it within 12 mV of the rail.
XCC drain1 gate2 cap_cmim w=45u l=45u
XMDS divtop dis rail vdd sg13_lv_pmos w=1u l=0.13u
* 39 kohm: the divider appears across the lower load at RF, so it is kept high
XRD divtop gate2 vss rppd w=0.5u l=37.6u b=1
* 0.3 um: the diode's width sets the upper gate's level, and 0.5 um cost 12 mV of
* M1's margin at ss_hot
XMD1 gate2 gate2 diode vss sg13_lv_nmos w=0.3u l=0.13u
XMD2 diode diode vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDG gate2 dis vss vss sg13_lv_nmos w=0.3u l=0.13u

* upper section
* 26 um in two 13 um fingers. Wide fingers have the lower threshold, which lifts
* the mid node and gives M1 its headroom at the slow corners.
XM2 out gate2 mid vss sg13_lv_nmos w=26u l=0.13u ng=2 rfmode=1
* 3.26 kohm: 0.33 V at 100 uA, which leaves M2 60 mV out of triode at ss_hot
XRU rail out vss rppd w=1u l=12.4u

* switch and rail
XMS rail enb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
XCR rail vss cap_cmim w=52u l=52u

* sleep hold
* The output is the next stage's coupling plate. Held at its window level, it hands
* little charge to the next stage's bias line at gate rise.
* The switches stay on the quasi-static model. They are off in the window and add
* well under 1 fF to the output, and with the RF model their switching stopped the
* startup transient with 'timestep too small' at tt and ff_hot.
XMHN out dis vhold vss sg13_lv_nmos w=0.3u l=0.13u
XMHP out en vhold vdd sg13_lv_pmos w=0.3u l=0.13u
.ends gain_stage
