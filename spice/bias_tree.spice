* bias_tree: always-on mirror tree fed by IREF
.subckt bias_tree vdd vss iref vbp vbn vbdet vbgain vpark vcas vhold vhold1

* reference: IREF through the detector gate bias twin and the unit diode
* The twin is two RF transistors at 1 uA, so half the pair's current density, and its source
* sits about UT*ln 2 above the pair's. The unit diode below stands for the tail's headroom and
* puts the pair's source near 0.22 V at tt. Only IREF sets this stack: with VBDET on a mirrored
* leg, the headers' and tails' kicks on vbp and vbn moved VBDET by 4 to 7 mV at gate rise.
XMN3 iref iref nref vss sg13_lv_nmos w=30u l=5u m=2
* unit nmos for every mirror: w=4u l=2u per 1 uA, weak inversion (VGS about 0.24 V at tt)
XMN0 nref nref vss vss sg13_lv_nmos w=4u l=2u
* 2 kohm isolates the twin from the decoupling
XRD iref vbdet vss rppd w=0.5u l=4u
* 0.6 pF on the reference node: without it one gate rise at ff_hot stopped with 'timestep too small'
XCI iref vss cap_cmim w=20u l=20u
* 3.75 pF holds VBDET, the threshold's reference, against the pairs' gate charge. A second plate
* halved the kick but doubled the time that VBDET takes to come back within 0.3 mV.
XCD1 vbdet vss cap_cmim w=50u l=50u

* pmos line for the always-on copies
* The cascode holds the mirror's drain near the reference's level. Without it the leg ran 36% high,
* because drain voltage and channel length both move the weak-inversion current here. Its gate
* sits on the twin, below two unit diodes, so it is 8 units wide to lift the drain back up.
XMC1 vbpc iref nleg vss sg13_lv_nmos w=32u l=2u ng=4
XMN1 nleg nref vss vss sg13_lv_nmos w=4u l=2u
* unit pmos for every copy and header: w=4u l=1u per 1 uA, weak inversion keeps the headers' drop near 0.1 V
XMP1 vbpc vbpc vdd vdd sg13_lv_pmos w=4u l=1u
* 0.6 pF to vdd, so vbpc follows supply steps
XCP vdd vbpc cap_cmim w=20u l=20u

* pmos line for the input stage's header
* The header (600 um2) gives up gate charge when its drain leaves vdd at gate rise. On one line
* with the copies it took the line 17 mV low for about 1 us, and every copy raised vbn, vcas
* and vbgain with it, so the header has vbp to itself. Two unit diodes in series at 0.5 uA
* stand for one unit at 1 uA: the lower device has a few UT of drain voltage, and the stack
* acts as one device of twice the length. The sink is two unit NMOS in series on nref,
* cascoded as above. The pair of stacks reads about 1.5% low, which moves the header's
* 150 uA and not the copies.
XMC2 vbp iref nlegb vss sg13_lv_nmos w=32u l=2u ng=4
XMN1B nlegb nref nlegc vss sg13_lv_nmos w=4u l=2u
XMN1C nlegc nref vss vss sg13_lv_nmos w=4u l=2u
XMP1B vbp vbp pstack vdd sg13_lv_pmos w=4u l=1u
XMP1C pstack vbp vdd vdd sg13_lv_pmos w=4u l=1u
* 0.6 pF to vdd, as vbpc
XCPC vdd vbp cap_cmim w=20u l=20u

* nmos line for the gated tails
* a unit copy of the reference, kept apart from it because the tails kick it at every gate rise
XMP2 nbias vbpc vdd vdd sg13_lv_pmos w=4u l=1u
XMN2 nbias nbias vss vss sg13_lv_nmos w=4u l=2u
* 10 kohm and 0.6 pF
XRN nbias vbn vss rppd w=0.5u l=20u
XCN vbn vss cap_cmim w=20u l=20u

* gain stage leg
* One unit finger of the gain stages' mirror devices (0.15 um, l=0.13u) at 1 uA. The wide
* long device above it is a self-cascode that holds the finger's drain near 0.3 V, the
* stages' lower drain level, because at this length the current moves about 8% per 0.1 V.
XMP5 vbgain vbpc vdd vdd sg13_lv_pmos w=4u l=1u
XMN5 vbgain vbgain gleg vss sg13_lv_nmos w=10u l=1u
XMN6 gleg vbgain sleg vss sg13_lv_nmos w=1u l=0.13u
* 100 kohm: 0.1 V of degeneration, which cuts the finger's 28 mV threshold sigma from
* about 25% of current to about 10%; every stage copies it with a resistor ratioed to it
XRS6 sleg vss vss rppd w=0.5u l=47.3u b=7
* 3 pF: the line's own recovery is slow (about 150 kohm), so it is kept stiff
XCG vbgain vss cap_cmim w=45u l=45u

* gain stage output hold line
* vdd less 0.35 V from an IREF copy through a replica resistor, the window level of the
* gain_stage outputs; it holds them in sleep through their dis switches
XMN8 vhold vbn vss vss sg13_lv_nmos w=1u l=2u
XRH vdd vhold vss rppd w=0.5u l=83.6u b=31
XCH vhold vss cap_cmim w=20u l=20u

* input stage output hold line
* A 0.15 um finger at the input NMOS's current density gives its gate level, and 62 kohm
* adds the 35 mV that the split-gate divider puts across the feedback resistor.
XMP9 vhold1 vbpc vdd vdd sg13_lv_pmos w=2.25u l=1u
XRH1 vhold1 hdiode vss rppd w=0.5u l=14.45u b=7
XMN9 hdiode hdiode vss vss sg13_lv_nmos w=0.15u l=0.13u
XCH1 vhold1 vss cap_cmim w=20u l=20u

* detector park and cascode leg
* A copy of the vbdet leg's diode under 13 kohm, so vpark sits about 50 mV above the pair's
* window source and the sleeping pair holds about its window channel charge. The leg is kept
* apart from the vbdet leg because the outputs dump about 10 pC into vpark at every turn-off.
XMP3 vcas vbpc vdd vdd sg13_lv_pmos w=4u l=1u
XMK0 vcas vcas vcs vss sg13_lv_nmos w=10u l=1u
* 95 kohm: the pair's drains 0.1 V above vpark in the window, which leaves the
* cascodes saturated at ss_cold
XRC1 vcs vpark vss rppd w=0.5u l=19u b=8
XRC2 vpark vs7 vss rppd w=0.5u l=26u
XMN7 vs7 vs7 vss vss sg13_lv_nmos w=4u l=2u
XCK vcas vss cap_cmim w=50u l=50u
.ends bias_tree
