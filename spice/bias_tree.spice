* bias_tree: always-on mirror tree fed by IREF
.subckt bias_tree vdd vss iref vbp vbn vbdet

* reference diode and its cascode
* unit nmos for every mirror: w=4u l=2u per 1 uA, weak inversion (VGS about 0.24 V at tt)
XMC0 iref iref nref vss sg13_lv_nmos w=4u l=2u
XMN0 nref nref vss vss sg13_lv_nmos w=4u l=2u
* 10 kohm and 0.6 pF keep the tails' switching kicks off the reference
XRN nref vbn vss rppd w=0.5u l=20u
XCN vbn vss cap_cmim w=20u l=20u

* pmos leg
* The cascode holds the mirror's drain at the reference's level. Without it the leg ran 36% high,
* because drain voltage and channel length both move the weak-inversion current here.
XMC1 vbp iref nleg vss sg13_lv_nmos w=4u l=2u
XMN1 nleg nref vss vss sg13_lv_nmos w=4u l=2u
* unit pmos for every header: w=4u l=1u per 1 uA, weak inversion keeps the headers' drop near 0.1 V
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u
* 0.6 pF to vdd, so vbp follows supply steps
XCP vdd vbp cap_cmim w=20u l=20u

* detector gate bias
* twin of the detector pair at its 1 uA per device (w/l = 6) over a long-l diode that stands for
* the tail's headroom, so the pair's source sits near 0.35 V
XMP2 vbd vbp vdd vdd sg13_lv_pmos w=4u l=1u
XMN3 vbd vbd vs3 vss sg13_lv_nmos w=30u l=5u
XMN4 vs3 vs3 vss vss sg13_lv_nmos w=1u l=3u
* 2 kohm isolates the twin from the decoupling
XRD vbd vbdet vss rppd w=0.5u l=4u
* 7.5 pF in two plates holds VBDET, the threshold's reference, against the pairs' gate charge
XCD1 vbdet vss cap_cmim w=50u l=50u
XCD2 vbdet vss cap_cmim w=50u l=50u
.ends bias_tree
