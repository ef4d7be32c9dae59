offset: untrimmed core offset in use, against the -60 dBm detector step
.include spice/core.spice
.include benches/last_stage.inc

* awake=1 holds the window state from t=0 (gains, drive level and the carrier run);
* awake=0 starts the window after a full sleep, as the sequencer does
.param awake=1 carrier=0 drive=30m threshold=3m
.param tsleep=994u

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Vthreshold vthr vbdet dc {threshold}

* gate and discharge drives
Vgate gatectl 0 pulse({awake*vdd} {vdd} {tsleep} 2n 2n 1 2)
Xenbuf en gatectl vdd 0 sg13g2_buf_1
Xenbinv enb en vdd 0 sg13g2_inv_1
Xdisinv dis en vdd 0 sg13g2_inv_1

* one strobe, 5.5 us after gate rise
Vstrobe strobectl 0 pwl(0 0 {tsleep+5.5u} 0 {tsleep+5.502u} {vdd*(1-awake)})
Xsmpbuf smp strobectl vdd 0 sg13g2_buf_1

* last gain stage
Vcarrier source 0 dc 0 ac 1 sin(0 {drive*carrier} 915meg 0 0)
Xsource source rf last_stage

Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb vpark vcas core

* The set-reset latch starts decided. From its metastable operating point one try of
* one sample stopped with 'timestep too small' at 6 ns.
.nodeset v(q)=0 v(qb)={vdd}

.control
set num_threads=1
option noinit
save v(q) v(qb) v(vdd) v(en) v(xcore.xdet.gate) v(xcore.dp) v(xcore.dn) v(xcore.rp) v(xcore.rn)
+ v(xcore.ap) v(xcore.an)

* replica gain and preamp gain around the 3 mV threshold
dc Vthreshold 2.5m 3.5m 1m
let comparison = v(xcore.dp)-v(xcore.dn)-v(xcore.rp)+v(xcore.rn)
let output = v(xcore.ap)-v(xcore.an)
let replicagain = (comparison[1]-comparison[0])/(-1m)
let quietvalue = (comparison[0]+comparison[1])/2
set quietvalue = "$&quietvalue"
let preampgain = (output[1]-output[0])/(comparison[1]-comparison[0])
set replicagainvalue = "$&replicagain"
set preampgainvalue = "$&preampgain"
echo "replica_gain = $&replicagain"
echo "preamp_gain = $&preampgain"

* drive level for 31.6 mV at the RF gate
ac lin 1 915meg 915meg
let drive = 31.6m/mag(v(xcore.xdet.gate))
set drivevalue = "$&drive"

* trip point in use: bisection of the threshold between +4 and -4 mV, each try a gate
* rise after a full sleep with the strobe at 5.5 us; a 1 is a decision for the carrier.
* The bounds are kept in shell variables, because each run opens a new plot.
alterparam carrier=0
alterparam awake=0
set lowvalue = -4m
set highvalue = 4m
repeat 7
  let low = $lowvalue
  let high = $highvalue
  let middle = (low+high)/2
  set middlevalue = "$&middle"
  alterparam threshold=$middlevalue
  reset
  tran 2n 999.7u 0 1u
  let gaterise = -1
  meas tran gaterise when v(en)=0.6 rise=1
  let readout = gaterise+5.65u
  let qlevel = -1
  let qblevel = -1
  meas tran qlevel find v(q) at=$&readout
  meas tran qblevel find v(qb) at=$&readout
  let decided = 0
  if gaterise > 0 & qlevel > 0.9*v(vdd)[0] & abs(qblevel) < 0.1*v(vdd)[0]
    set lowvalue = $middlevalue
    let decided = 1
  end
  if gaterise > 0 & abs(qlevel) < 0.1*v(vdd)[0] & qblevel > 0.9*v(vdd)[0]
    set highvalue = $middlevalue
    let decided = 1
  end
  if decided = 0
    echo "error: no settled decision at threshold $middlevalue"
    quit 1
  end
  destroy all
end

* trip point, referred to the detector input
let low = $lowvalue
let high = $highvalue
let offsetmv = 500*(low+high)
set offsetvalue = "$&offsetmv"
if low > -4m & high < 4m
  echo "offset_mv = $&offsetmv"
else
  echo "error: trip point at the end of the search range"
  quit 1
end

* step: the carrier's shift of the comparison over the replica gain, from one carrier run
* started at the quiet operating point of the DC sweep's 3 mV point. The run stops at 1.1 us
* and the post script extrapolates the single-pole settling from three window averages.
* Trapezoidal integration at 12 points a period keeps the carrier's amplitude that gear
* needs 25 points for (gear damps it by about 1%), at 40% of the CPU.
alterparam carrier=1
alterparam awake=1
alterparam threshold=3m
alterparam drive=$drivevalue
reset
option method=trap
let tstep = 1/(12*915e6)
tran $&tstep 1.12u 0 $&tstep
let comparison = v(xcore.dp)-v(xcore.dn)-v(xcore.rp)+v(xcore.rn)
let gatemax = 0
let gatemin = 0
meas tran gatemax max v(xcore.xdet.gate) from=1.0u to=1.05u
meas tran gatemin min v(xcore.xdet.gate) from=1.0u to=1.05u
let gatemv = 500*(gatemax-gatemin)
let quiet = comparison*0+$quietvalue
let replica_gain = comparison*0+$replicagainvalue
let offset_mv = comparison*0+$offsetvalue
set wr_singlescale
set wr_vecnames
wrdata step.txt comparison quiet replica_gain offset_mv
if gatemv > 0
  echo "gate_mv = $&gatemv"
end
.endc
.end
