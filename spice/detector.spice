* detector: subthreshold pair envelope detector, gated
.subckt detector vdd vss rf vg vref outp outn en enb dis vbn vpark vcas

* rf coupling and gate bias
* 3 pF against the gate's 0.6 pF keeps 1.6 dB of the drive
XCC rf gate cap_cmim w=45u l=45u
* 51 kohm with 3.6 pF: the turn-on kick settles with a 0.19 us time constant
XRG vg gate vss rppd w=0.5u l=12u b=7

* pair
* rf transistor: 150 um2 for the offset budget, w/l 6; the vbdet twin is two of these at 1 uA
XMRF drainn gate source vss sg13_lv_nmos w=30u l=5u rfmode=1
* dc transistor: twice the area; w/l 4.5 rather than 6 because the kit's vth falls with l,
* and this ratio splits the tail evenly at tt
XMDC drainp vref source vss sg13_lv_nmos w=36u l=8u
* source hold: 2.4 pF is 70 ohm at 915 MHz against the pair's 20 kohm
XCS source vss cap_cmim w=40u l=40u

* cascodes
* They hold the pair's drains about 0.15 V above the source at every corner. Without them
* the drains swing with the outputs (0.3 to 0.8 V at gate rise) and their overlap charge
* kicks VBDET by 2 to 6 mV.
XMKN outn vcas drainn vss sg13_lv_nmos w=10u l=1u
XMKP outp vcas drainp vss sg13_lv_nmos w=10u l=1u

* tail bias filter
XRB vbn vbf vss rppd w=0.5u l=12u b=7
XCB vbf vss cap_cmim w=20u l=20u

* tail
* 2 uA: twice the unit mirror
XMT tail vbf vss vss sg13_lv_nmos w=8u l=2u ng=2
XMTS source en tail vss sg13_lv_nmos w=2u l=0.13u

* diode loads behind their switches
* 200 um2 each for the offset budget; w/l 1.3 sets the outputs low for the preamp inputs
XMLP outp outp loadp vdd sg13_lv_pmos w=16u l=12.5u
XMLN outn outn loadn vdd sg13_lv_pmos w=16u l=12.5u
XMSP loadp enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMSN loadn enb vdd vdd sg13_lv_pmos w=4u l=0.13u

* low-pass
* 1.5 pF each, inverted at every window level. With the loads' gates and the preamp's
* inputs the outputs carry about 6 pF; 3 pF here left their last approach at gate rise
* with a 0.4 us time constant, too slow for the start-up budget.
XMCP vss outp vss vss sg13_lv_nmos w=7u l=14u
XMCN vss outn vss vss sg13_lv_nmos w=7u l=14u

* discharge to the park level
* In sleep the pair, its drains and its source all settle at vpark with no current, which
* leaves about the window's channel charge under VBDET (see the tree's park leg).
XMDP outp dis vpark vss sg13_lv_nmos w=0.5u l=1u
XMDN outn dis vpark vss sg13_lv_nmos w=0.5u l=1u
.ends detector
