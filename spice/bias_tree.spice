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
* The copies take no current from this line, so it runs at half the unit current. The cascode
* holds the sink's drain near the reference's level (without it the leg ran 36% high). Its gate
* sits on the twin, below two unit diodes, so it is 8 units wide to lift the drain back up.
XMC1 vbpc iref nleg vss sg13_lv_nmos w=32u l=2u ng=4
* two unit nmos in series: about 0.47 uA, and they track the unit over the corners far better
* than one 2 um device, which ran 14 to 27% under half
XMN1 nleg nref nlegs vss sg13_lv_nmos w=4u l=2u
XMN1S nlegs nref vss vss sg13_lv_nmos w=4u l=2u
* unit pmos for every copy and header: w=4u l=1u per 1 uA, weak inversion keeps the headers' drop
* near 0.1 V. The diode is 1.8 um rather than 2 um, because this PMOS carries about 5% more
* current per um at 2 um than at 4 um, and the stack's 0.47 uA must give the copies 1 uA.
XMP1 vbpc vbpc vdd vdd sg13_lv_pmos w=1.8u l=1u
* 0.6 pF to vdd, so vbpc follows supply steps. Its bottom plate is on vdd, so that the plate's
* parasitic to the substrate stays off the line.
XCP vbpc vdd cap_cmim w=20u l=20u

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
XCPC vbp vdd cap_cmim w=20u l=20u

* nmos line for the gated tails
* A unit copy of the reference, kept apart from it because the tails kick it at every gate
* rise. It feeds the tails' mirrors, so it keeps the full 1 uA.
XMP2 nbias vbpc vdd vdd sg13_lv_pmos w=4u l=1u
XMN2 nbias nbias vss vss sg13_lv_nmos w=4u l=2u
* 10 kohm and 0.6 pF
XRN nbias vbn vss rppd w=0.5u l=20u
XCN vbn vss cap_cmim w=20u l=20u

* gain stage leg
* One finger of the gain stages' mirror devices (1 um, l=0.13u) at 1 uA. The wide long device
* above it is a self-cascode that holds the finger about 0.23 V from drain to source, close to
* the stages' lower devices (0.28 V at tt), because on its own the finger's current moves
* about 20% per 0.1 V of drain voltage.
XMP5 vbgain vbpc vdd vdd sg13_lv_pmos w=4u l=1u
XMN5 vbgain vbgain gleg vss sg13_lv_nmos w=10u l=1u
XMN6 gleg vbgain sleg vss sg13_lv_nmos w=1u l=0.13u
* 200 kohm: 0.2 V of degeneration, so a one-sigma threshold shift of the finger (about 11 mV)
* moves the stages' currents by about 4%; every stage copies it with a resistor ratioed to it
XRS6 sleg vss vss rppd w=0.5u l=47.3u b=7
* 3 pF: the line's own recovery is slow (about 250 kohm), so it is kept stiff
XCG vbgain vss cap_cmim w=45u l=45u

* gain stage output hold line
* vdd less 0.35 V, the window level of the gain_stage outputs, which it holds in sleep through
* their dis switches. A 0.2 uA sink pulls it through a replica resistor, and a PMOS follower
* drives the line. At ff_hot the sleeping stages' switches leak about 0.1 uA into vhold, which
* lifted a resistor-fed line by 120 mV and lifts the follower by about 20 mV.
* 1.7 Mohm: 0.35 V at 0.2 uA
XRH vdd hreplica vss rppd w=0.5u l=104.6u b=31
* 4 um fingers, because a single 32 um finger of this PMOS carries far less current per um
XMPA hgate hgate hreplica vdd sg13_lv_pmos w=32u l=1u ng=8
* Four unit widths of 3 um in series on vbn, about 0.2 uA. The stages' current falls by about
* 5% at ss and rises by 3% at ff_hot, and of the stacks tried this one follows it best: a 1 um
* sink was 22% low at ss_cold and 24% high at ff_hot, which held the outputs 57 mV off their
* window level at ss_cold.
XMN8 hgate vbn hs1 vss sg13_lv_nmos w=4u l=3u
XMN8A hs1 vbn hs2 vss sg13_lv_nmos w=4u l=3u
XMN8B hs2 vbn hs3 vss sg13_lv_nmos w=4u l=3u
XMN8C hs3 vbn vss vss sg13_lv_nmos w=4u l=3u
* follower and its 0.1 uA pull-up, at half the replica's current in half its width
XMPB vhold vbpc vdd vdd sg13_lv_pmos w=0.35u l=1u
XMPF vss hgate vhold vdd sg13_lv_pmos w=16u l=1u ng=4
XCH vhold vss cap_cmim w=20u l=20u

* input stage output hold line
* A 1 um finger at 0.2 uA, a nineteenth of the input NMOS's current density, with 0.65 Mohm
* above it for the difference in gate voltage and the 35 mV that the split-gate divider puts
* across the feedback resistor. The minimum finger at the input NMOS's own density needed
* 0.56 uA and tracked the 5 um fingers badly (33 mV high at the ss corners).
XMP9 vhold1 vbpc vdd vdd sg13_lv_pmos w=0.7u l=1u
XRH1 vhold1 hdiode vss rppd w=0.5u l=76.5u b=15
XMN9 hdiode hdiode vss vss sg13_lv_nmos w=1u l=0.13u
XCH1 vhold1 vss cap_cmim w=20u l=20u

* detector cascode line
* vcas sits a cascode's vgs and 0.1 V above vpark, so the pair's drains stay 0.1 V above the
* park level in the window and the cascodes stay saturated at ss_cold. It has a leg of its own
* at 0.23 uA, apart from vpark: on one leg the leakage into vpark at ff_hot and the dis switches'
* charge at gate rise reached vcas through 0.66 Mohm, and at ff_hot vcas then took 1.8 us to
* come within 2%.
XMP3 vcas vbpc vdd vdd sg13_lv_pmos w=0.8u l=1u
* the cascodes' density (10 um at 1 uA)
XMK0 vcas vcas vcs vss sg13_lv_nmos w=2.5u l=1u
* 0.36 Mohm
XRC1 vcs vs7 vss rppd w=0.5u l=41.5u b=15
* four unit diodes in series at a quarter of the unit current stand for one unit at 1 uA
XMN7 vs7 vs7 vs7a vss sg13_lv_nmos w=4u l=2u
XMN7A vs7a vs7 vs7b vss sg13_lv_nmos w=4u l=2u
XMN7B vs7b vs7 vs7c vss sg13_lv_nmos w=4u l=2u
XMN7C vs7c vs7 vss vss sg13_lv_nmos w=4u l=2u
XCK vcas vss cap_cmim w=50u l=50u

* detector park line
* Seven unit diodes in series at 0.15 uA stand for the vbdet leg's unit diode at 1 uA, and
* 37 kohm adds 5 mV, so vpark sits about 50 mV above the pair's window source and the sleeping
* pair holds about its window channel charge. The line is kept apart from the vbdet leg because
* the outputs dump about 10 pC into vpark at every turn-off.
XMPP vpark vbpc vdd vdd sg13_lv_pmos w=0.5u l=1u
XRP vpark vp0 vss rppd w=0.5u l=17.5u b=3
XMN10 vp0 vp0 vp1 vss sg13_lv_nmos w=4u l=2u
XMN11 vp1 vp0 vp2 vss sg13_lv_nmos w=4u l=2u
XMN12 vp2 vp0 vp3 vss sg13_lv_nmos w=4u l=2u
XMN13 vp3 vp0 vp4 vss sg13_lv_nmos w=4u l=2u
XMN14 vp4 vp0 vp5 vss sg13_lv_nmos w=4u l=2u
XMN15 vp5 vp0 vp6 vss sg13_lv_nmos w=4u l=2u
XMN16 vp6 vp0 vss vss sg13_lv_nmos w=4u l=2u
* 2 pF takes the dis switches' charge at gate rise, which moved the line by 110 mV without it
XCV vpark vss cap_cmim w=36u l=36u
.ends bias_tree
