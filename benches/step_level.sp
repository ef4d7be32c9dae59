step_level: detector step against the carrier amplitude at the RF gate, for the datasheet
.include spice/core.spice
.include benches/last_stage.inc

* gate_mv is the carrier's amplitude at the RF gate; 31.6 mV stands for -60 dBm
.param gate_mv=31.6 carrier=0 drive=30m

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Vthreshold vthr vbdet dc 3m

* held in the window state
Xenbuf en vdd vdd 0 sg13g2_buf_1
Xenbinv enb en vdd 0 sg13g2_inv_1
Xdisinv dis en vdd 0 sg13g2_inv_1
Vstrobe smp 0 0

* the chosen amplitude as a node voltage, read by the control block
Vamplitude amplitude 0 {gate_mv*1m}

* last gain stage
Vcarrier source 0 dc 0 ac 1 sin(0 {drive*carrier} 915meg 0 0)
Xsource source rf last_stage

Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb vpark vcas core
.nodeset v(q)=0 v(qb)={vdd}

.control
set num_threads=1
option noinit
save v(amplitude) v(xcore.xdet.gate) v(xcore.dp) v(xcore.dn) v(xcore.rp) v(xcore.rn)

* replica gain and the quiet comparison around the 3 mV threshold
dc Vthreshold 2.5m 3.5m 1m
let comparison = v(xcore.dp)-v(xcore.dn)-v(xcore.rp)+v(xcore.rn)
let replicagain = (comparison[1]-comparison[0])/(-1m)
let quietvalue = (comparison[0]+comparison[1])/2
set quietvalue = "$&quietvalue"
set replicagainvalue = "$&replicagain"
let amplitude = v(amplitude)[0]
set amplitudevalue = "$&amplitude"

* drive for the chosen gate amplitude
ac lin 1 915meg 915meg
let drive = $amplitudevalue/mag(v(xcore.xdet.gate))
set drivevalue = "$&drive"

* carrier run as in the offset bench
alterparam carrier=1
alterparam drive=$drivevalue
reset
option method=trap
let tstep = 1/(12*915e6)
tran $&tstep 1.52u 0 $&tstep
let comparison = v(xcore.dp)-v(xcore.dn)-v(xcore.rp)+v(xcore.rn)
let gatemax = 0
let gatemin = 0
meas tran gatemax max v(xcore.xdet.gate) from=1.4u to=1.45u
meas tran gatemin min v(xcore.xdet.gate) from=1.4u to=1.45u
let gatemv = 500*(gatemax-gatemin)
let quiet = comparison*0+$quietvalue
let replica_gain = comparison*0+$replicagainvalue
set wr_singlescale
set wr_vecnames
wrdata step.txt comparison quiet replica_gain
if gatemv > 0
  echo "gate_mv = $&gatemv"
end
.endc
.end
