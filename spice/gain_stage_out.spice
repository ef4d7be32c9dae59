* gain_stage_out: last current-reused stage, sized for the detector's gate
.subckt gain_stage_out vdd vss in out en enb vbgain dis vhold

* cap_cmim: the first terminal is the top plate, the second the Metal5 bottom plate

* bias filter and tee
XRB vbgain vbf vss rppd w=0.5u l=10u b=3
* 5 pF, as in gain_stage: this stage's coupling cap is the largest on the line
XCB vbf vss cap_cmim w=58u l=58u
XRT vbf gate1 vss rppd w=0.5u l=25u b=3

* coupling
* 1.45 pF, about 15 times the lower gate with the RF model
XCI in gate1 cap_cmim w=31u l=31u

* lower section
* mirror device: fourteen 2 um fingers, the density of gain_stage's M1
XM1 drain1 gate1 source1 vss sg13_lv_nmos w=28u l=0.13u ng=14 rfmode=1
* 0.28 kohm: the gain_stage resistor scaled for 300 uA at tt
XRS source1 foot vss rppd w=4u l=4.13u
* 19 pF as four MIMs, because one MIM may hold at most 5625 um2 (MIM.g), and narrow
* ones so that they fit in one row under the stage
XCS1 source1 vss cap_cmim w=46u l=69.57u
XCS2 source1 vss cap_cmim w=46u l=69.57u
XCS3 source1 vss cap_cmim w=46u l=69.57u
XCS4 source1 vss cap_cmim w=46u l=69.57u
* footer, as in gain_stage: in sleep no leakage path pulls the held output down
XMK foot en vss vss sg13_lv_nmos w=120u l=0.13u ng=24
* 0.55 kohm: M1 keeps 60 mV out of triode at ss_cold
XRL mid drain1 vss rppd w=1u l=1.87u
XCM1 mid vss cap_cmim w=56.57u l=56.57u
XCM2 mid vss cap_cmim w=56.57u l=56.57u

* upper gate bias
* Diodes as in gain_stage. In sleep the divider is opened at the top and the gate is
* pulled to vss.
XCC drain1 gate2 cap_cmim w=60u l=60u
XMDS divtop dis rail vdd sg13_lv_pmos w=1u l=0.13u
XRD divtop gate2 vss rppd w=0.5u l=30u b=1
XMD1 gate2 gate2 diode vss sg13_lv_nmos w=0.3u l=0.13u
XMD2 diode diode vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDG gate2 dis vss vss sg13_lv_nmos w=0.3u l=0.13u

* upper section
* 72 um in four 18 um fingers: gm against the detector's gate, and the wide
* fingers' lower threshold keeps the mid node up as in gain_stage
XM2 drain2 gate2 mid vss sg13_lv_nmos w=72u l=0.13u ng=4 rfmode=1
* 1.08 kohm: 0.32 V at 300 uA, which leaves M2 about 60 mV out of triode at ss_hot
XRU rail drain2 vss rppd w=1u l=3.93u

* switch and rail
XMS rail enb vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
XCR1 rail vss cap_cmim w=58u l=58u
XCR2 rail vss cap_cmim w=58u l=58u

* sleep hold
* drain2 sits near the gain stages' window level, so vhold holds it in sleep and the
* output coupling below sees a step of a few tens of mV at gate rise instead of about 0.4 V
XMHN drain2 dis vhold vss sg13_lv_nmos w=0.3u l=0.13u
XMHP drain2 en vhold vdd sg13_lv_pmos w=0.3u l=0.13u

* output coupling
* The output plate rests at vss through 12.6 kohm in sleep and in the window, so the
* detector's coupling cap sees no DC step when the stage switches, and the stage's
* slow settling reaches it only as a derivative (100 ns time constant).
XCX drain2 out cap_cmim w=72u l=72u
XRX out vss vss rppd w=0.5u l=2.4u b=7

* plate clamp
* At gate rise the stages' turn-on rings through drain2 for about 0.7 us (0.2 to 0.3 V at
* 0.2 us), and the plate handed it to the detector's RF gate, which then needed about 2 us
* to come within 0.3 mV of VBDET. The clamp holds the plate at vss through that time,
* about 400 ohm against the 12.6 kohm; 4 um keeps its junction off the RF gain (0.04 dB
* at tt). Its gate follows DIS through 400 kohm and 3 pF (1.2 us at typical passives), so
* it lets go about 0.8 to 1.5 us after gate rise, slowly enough that its channel charge
* leaves through the still-falling on-resistance, and it is off in the window.
XMX out clamp vss vss sg13_lv_nmos w=4u l=0.13u
XRXD dis clamp vss rppd w=0.5u l=48u b=15
XCXD clamp vss cap_cmim w=44.72u l=44.72u
* re-arm: pulls the clamp's gate to vdd within about 20 ns of turn-off, so that a sleep of
* one cycle leaves the same release as a full one (through the resistor alone, 1 us of
* sleep left the gate at half the supply at the slow corners) and the turn-off step on
* drain2 stays off the plate
XMXR clamp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends gain_stage_out
