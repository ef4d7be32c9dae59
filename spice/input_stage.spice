* input_stage: shunt-feedback inverter behind the RFIN DC block
* The feedback loop is closed outside the cell: gate (the inverter's gate node) and fb (the
* feedback resistor's far end) are pins side by side, joined by the level above, so that the
* stability bench can open the loop of the drawn stage between them.
.subckt input_stage vdd vss in out en enb vbp dis vhold1 gate fb

* bias filter
* 50 kohm against the header's 9 pF gate and 0.6 pF to vdd
XRB vbp vbpf vss rppd w=0.5u l=12u b=7
XCB vbpf vdd cap_cmim w=20u l=20u
* 150 fF from EN gives the line at gate rise about the charge that the header's gate
* gives up when its drain leaves vdd (vbpf fell 32 mV at tt without it), and takes it
* back at turn-off. It cancels the kick to within about 10 mV from ss_hot to ff_hot.
XCK en vbpf cap_cmim w=10u l=10u

* header and switch
* 150 uA: 150 unit headers, kept at the unit's 4 um per finger because wider fingers
* of this PMOS carry markedly less current per um
XMH head vbpf vdd vdd sg13_lv_pmos w=600u l=1u ng=150
XMS rail enb head vdd sg13_lv_pmos w=60u l=0.13u ng=12
* 5 pF is 35 ohm at 915 MHz, well under the inverter's 1/gm
XCR rail vss cap_cmim w=58u l=58u

* dc block and matching shunt
* The gate node looks like 0.7 kohm (mostly Miller loss) and 0.3 pF at 915 MHz.
* A 0.57 pF block against it taps that up to about 1.7 kohm at RFIN, near the
* 2.3 kohm that the 52 nH coil transforms to 50 ohm.
* The top plate is on gate and the Metal5 bottom plate on in, so the bottom plate's
* substrate parasitic adds to the shunt that the match is tuned with instead of loading
* the gate node.
XCI gate in cap_cmim w=19.5u l=19.5u
* The shunt is a PMOS inversion cap to vdd rather than a MIM. Its 4% oxide corner
* moves the resonance far less than the MIM's 10% area corner, which no shunt
* value could centre (-10.3 dB at best). RFIN sits at 0 V, so the channel is held
* inverted by the whole supply. Nine devices of ten 2 um fingers keep the kit's
* fixed gate resistance per device off the Q (23 with one 90-finger device, 170 now).
XCS vdd in vdd vdd sg13_lv_pmos w=20u l=0.15u ng=10 m=9 rfmode=1

* inverter
XMP out pgate rail rail sg13_lv_pmos w=60u l=0.13u ng=12 rfmode=1
XMN out gate nsource vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1
* footer: no current in sleep, so the held output does not feed the NMOS.
* It carries the NMOS's carrier current, so it takes the RF model too.
XMF nsource en vss vss sg13_lv_nmos w=40u l=0.13u ng=8 rfmode=1

* split gate
* The PMOS gate sits at 0.6 of the NMOS gate rather than on it, so that the pair
* needs about 0.3 V less than vgs plus vsg and the header keeps its saturation at
* ss_cold. 3 pF carries the RF across. 600 kohm adds 35 mV of offset through the
* feedback resistor.
XCG gate pgate cap_cmim w=45u l=45u
XRPA gate pgate vss rppd w=0.5u l=28.5u b=15
XRPB pgate pbottom vss rppd w=0.5u l=43.1u b=15
XMPB pbottom en vss vss sg13_lv_nmos w=1u l=0.13u

* sleep hold
* The output is the first gain stage's coupling plate, held at its window level.
* Both switches are off through the window and carry no carrier, so they keep the
* quasi-static model and the narrowest finger.
XMHN out dis vhold1 vss sg13_lv_nmos w=0.3u l=0.13u
XMHP out en vhold1 vdd sg13_lv_pmos w=0.3u l=0.13u

* feedback
* 45 kohm: high enough that Rf/(1+A) adds little to the Miller loss at the input
XRF out fb vss rppd w=0.5u l=11u b=7
.ends input_stage
