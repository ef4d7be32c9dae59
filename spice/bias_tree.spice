* bias_tree: always-on mirror tree fed by IREF
.subckt bias_tree vdd vss iref vbp vbn vbdet

* reference diode
* unit nmos for every mirror: w=4u l=2u per 1 uA, weak inversion (VGS about 0.24 V at tt)
XMN0 iref iref vss vss sg13_lv_nmos w=4u l=2u
XRN iref vbn vss rppd w=0.5u l=20u
XCN vbn vss cap_cmim w=20u l=20u

* pmos leg
* unit pmos for every header: w=4u l=1u per 1 uA, weak inversion keeps the headers' drop near 0.1 V
XMN1 vbp iref vss vss sg13_lv_nmos w=4u l=2u
XMP1 vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u
XCP vdd vbp cap_cmim w=20u l=20u

* detector gate bias
* twin of the detector pair at its 1 uA per device (w/l = 6) over a long-l diode that stands for
* the tail's headroom, so the pair's source sits near 0.35 V
XMP2 vbd vbp vdd vdd sg13_lv_pmos w=4u l=1u
XMN3 vbd vbd vs3 vss sg13_lv_nmos w=30u l=5u
XMN4 vs3 vs3 vss vss sg13_lv_nmos w=1u l=3u
XRD vbd vbdet vss rppd w=0.5u l=4u
XCD1 vbdet vss cap_cmim w=50u l=50u
XCD2 vbdet vss cap_cmim w=50u l=50u
.ends bias_tree
