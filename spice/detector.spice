* detector: subthreshold pair envelope detector, gated
.subckt detector vdd vss rf vg vref outp outn en enb dis vbn

* rf coupling and gate bias
* 3 pF against the gate's 0.6 pF keeps 1.6 dB of the drive
XCC rf gate cap_cmim w=45u l=45u
* 51 kohm with 3.6 pF: the turn-on kick settles with a 0.19 us time constant
XRG vg gate vss rppd w=0.5u l=12u b=7

* pair
* rf transistor: 150 um2 for the offset budget, w/l 6 like the vbdet twin
XMRF outn gate source vss sg13_lv_nmos w=30u l=5u
* dc transistor: twice the area; w/l 4.5 rather than 6 because the kit's vth falls with l,
* and this ratio splits the tail evenly at tt
XMDC outp vref source vss sg13_lv_nmos w=36u l=8u
* source hold: 2.4 pF is 70 ohm at 915 MHz against the pair's 20 kohm
XCS source vss cap_cmim w=40u l=40u

* tail bias filter
XRB vbn vbf vss rppd w=0.5u l=12u b=7
XCB vbf vss cap_cmim w=20u l=20u

* tail
* 2 uA: twice the unit mirror
XMT tail vbf vss vss sg13_lv_nmos w=8u l=2u ng=2
XMTS source en tail vss sg13_lv_nmos w=2u l=0.13u

* diode loads behind their switches
* 200 um2 each for the offset budget; w/l 1.3 sets the outputs low for the preamp inputs
* and still leaves the pair 0.12 V of vds at ss_cold
XMLP outp outp loadp vdd sg13_lv_pmos w=16u l=12.5u
XMLN outn outn loadn vdd sg13_lv_pmos w=16u l=12.5u
XMSP loadp enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMSN loadn enb vdd vdd sg13_lv_pmos w=4u l=0.13u

* low-pass
* 3.0 pF each, inverted at every window level
XMCP vss outp vss vss sg13_lv_nmos w=14u l=14u
XMCN vss outn vss vss sg13_lv_nmos w=14u l=14u

* discharge
* long and narrow to keep their leakage off the outputs in the window
XMDP outp dis vss vss sg13_lv_nmos w=0.5u l=1u
XMDN outn dis vss vss sg13_lv_nmos w=0.5u l=1u
.ends detector
