offset: untrimmed core offset against the -60 dBm detector step
.include spice/core.spice

* A 1 Tohm shunt on every node: without it two of the 40 samples stopped with
* 'timestep too small' where the ramp brings the latch to its metastable point.
.option rshunt=1e12

.param carrier=0 drive=30m strobes=1 ramp=1
.param period={1/915meg}
.param tstep={carrier ? period/25 : 2n}
.param tmax={carrier ? tstep : 4n}
.param tstop={carrier ? 2.4u : 42.5u}

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas bias_tree

* threshold ramp: 5 mV to -5 mV over 80 strobes, one every 0.5 us
Vthreshold vthr vbdet dc 3m pwl(0 {ramp ? 5m : 3m} 2u {ramp ? 5m : 3m} 42u {ramp ? -5m : 3m})

* drives: the core stays in its window state from t=0
Vgate gatectl 0 {vdd}
Xenbuf en gatectl vdd 0 sg13g2_buf_1
Xenbinv enb en vdd 0 sg13g2_inv_1
Xdisinv dis en vdd 0 sg13g2_inv_1
Vstrobe strobectl 0 pulse(0 {strobes*vdd} 2u 2n 2n 0.2u 0.5u)
Xsmpbuf smp strobectl vdd 0 sg13g2_buf_1

* last gain stage: 500 ohm at 0.55 V, carrier from 0.2 us
Vcarrier source level dc 0 ac 1 sin(0 {drive*carrier} 915meg 0.2u 0)
Vlevel level 0 0.55
Rsource source rf 500

Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb vpark vcas core

.tran {tstep} {tstop} 0 {tmax}

.control
set num_threads=1
option noinit
save v(q) v(vthr) v(vbdet) v(xcore.xdet.gate) v(xcore.dp) v(xcore.dn) v(xcore.rp) v(xcore.rn) v(xcore.ap) v(xcore.an)

* replica gain and preamp gain around the 3 mV threshold
dc Vthreshold 2.5m 3.5m 1m
let comparison = v(xcore.dp)-v(xcore.dn)-v(xcore.rp)+v(xcore.rn)
let output = v(xcore.ap)-v(xcore.an)
let replicagain = (comparison[1]-comparison[0])/(-1m)
let preampgain = (output[1]-output[0])/(comparison[1]-comparison[0])
set replicagainvalue = "$&replicagain"
echo "replica_gain = $&replicagain"
echo "preamp_gain = $&preampgain"
set preampgainvalue = "$&preampgain"

* drive level for 31.6 mV at the RF gate
ac lin 1 915meg 915meg
let drive = 31.6m/mag(v(xcore.xdet.gate))
set drivevalue = "$&drive"
alterparam drive=$drivevalue

* trip point: the threshold halfway between the last strobe that decides 0 and the first that decides 1
run
let tripped = -1
meas tran tripped when v(q)=0.6 rise=1 td=2.5u
let strobetime = floor((tripped-2u)/0.5u)*0.5u+2u
let midpoint = strobetime-0.25u
let threshold = v(vthr)-v(vbdet)
let trip = -1
meas tran trip find threshold at=$&midpoint
set trippedvalue = "$&tripped"
set tripvalue = "$&trip"

* step: the carrier's shift of the comparison, settled, over the replica gain
alterparam carrier=1
alterparam strobes=0
alterparam ramp=0
reset
run
let comparison = v(xcore.dp)-v(xcore.dn)-v(xcore.rp)+v(xcore.rn)
let quiet = 0
let loud = 0
let early = 0
let gatemax = 0
let gatemin = 0
meas tran quiet avg comparison from=0.1u to=0.2u
meas tran loud avg comparison from=2.3u to=2.4u
meas tran early avg comparison from=1.9u to=2.0u
meas tran gatemax max v(xcore.xdet.gate) from=2.3u to=2.35u
meas tran gatemin min v(xcore.xdet.gate) from=2.3u to=2.35u

let tripped = $trippedvalue
let trip = $tripvalue
let replicagain = $replicagainvalue
if tripped > 2.5u & gatemax > gatemin & replicagain > 0
  let gatemv = 500*(gatemax-gatemin)
  let stepmv = 1e3*(loud-quiet)/replicagain
  let earlymv = 1e3*(early-quiet)/replicagain
  let offsetmv = 1e3*trip
  let ratio = offsetmv/stepmv
  echo "gate_mv = $&gatemv"
  echo "step_mv = $&stepmv"
  echo "step_2p0_mv = $&earlymv"
  echo "offset_mv = $&offsetmv"
  echo "offset_per_step = $&ratio"
  let latchmv = stepmv*replicagain*$preampgainvalue
  echo "latch_step_mv = $&latchmv"
end
.endc
.end
