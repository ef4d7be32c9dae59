* preamp: gated four-input comparison of detector and replica
.subckt preamp vdd vss dp dn rp rn outp outn en enb dis vbn

* tail bias filter
XRB vbn vbf vss rppd w=0.5u l=12u b=7
XCB vbf vss cap_cmim w=20u l=20u

* detector pair
* 400 um2 each for the offset budget. w/l 4 raises vgs about 75 mV over a w/l of 25,
* which keeps these inputs saturated at ff_hot, where the detector outputs sit highest.
XM1 outn dp sourcea vss sg13_lv_nmos w=40u l=10u
XM2 outp dn sourcea vss sg13_lv_nmos w=40u l=10u

* replica pair
XM3 outp rp sourceb vss sg13_lv_nmos w=40u l=10u
XM4 outn rn sourceb vss sg13_lv_nmos w=40u l=10u

* tails
* 5 uA each
XMTA taila vbf vss vss sg13_lv_nmos w=20u l=2u ng=5
XMTB tailb vbf vss vss sg13_lv_nmos w=20u l=2u ng=5
XMSA sourcea en taila vss sg13_lv_nmos w=2u l=0.13u
XMSB sourceb en tailb vss sg13_lv_nmos w=2u l=0.13u

* loads behind their switches
* 70 kohm: the largest drop that leaves the inputs 0.1 V of vds at ff_hot
XRP outp loadp vss rppd w=0.5u l=13u b=9
XRN outn loadn vss rppd w=0.5u l=13u b=9
XMSP loadp enb vdd vdd sg13_lv_pmos w=4u l=0.13u
XMSN loadn enb vdd vdd sg13_lv_pmos w=4u l=0.13u

* kickback hold
* The latch's 1 pF input gates pull charge at its strobe. 2 pF here keeps that kick off
* the preamp's inputs, which otherwise drop out of saturation and short its outputs.
XCKP outp vss cap_cmim w=36u l=36u
XCKN outn vss cap_cmim w=36u l=36u

* discharge
XMDP outp dis vss vss sg13_lv_nmos w=0.5u l=1u
XMDN outn dis vss vss sg13_lv_nmos w=0.5u l=1u
.ends preamp
