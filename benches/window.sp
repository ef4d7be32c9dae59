window: gate rise to a latched decision, core behind the last gain stage
.include spice/core.spice
.include benches/last_stage.inc

* fullsleep=1 starts the window after 994 us asleep; the carrier's step then comes from
* the truncation error control alone
.param fullsleep=0
.param tsleep={fullsleep ? 994u : 0.2u}
.param carrier=1 awake=0 drive=30m multistrobe=1
* gate_mv sets the carrier's amplitude at the RF gate (31.6 mV by default)
.param gate_mv=31.6
Vtarget target 0 {gate_mv*1m}
.param period={1/915meg}
.param tstep={carrier ? period/12 : 2n}
.param tmax={fullsleep ? 1u : tstep}

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Vthreshold vthr vbdet 3m

* gate and discharge drives
* awake=1 holds the window state from t=0 for the drive level's .ac
Vgate gatectl 0 pulse({awake*vdd} {vdd} {tsleep} 2n 2n 1 2)
Xenbuf en gatectl vdd 0 sg13g2_buf_1
Xenbinv enb en vdd 0 sg13g2_inv_1
Xdisinv dis en vdd 0 sg13g2_inv_1

* strobes at 1.5, 2.5, 3.5, 4.5, 5.0 and 5.5 us after gate rise, 0.2 us each
* multistrobe=0 keeps only the last one
.param high={multistrobe*vdd}
Vstrobe strobectl 0 pwl(0 0
+ {tsleep+1.5u} 0 {tsleep+1.502u} {high} {tsleep+1.7u} {high} {tsleep+1.702u} 0
+ {tsleep+2.5u} 0 {tsleep+2.502u} {high} {tsleep+2.7u} {high} {tsleep+2.702u} 0
+ {tsleep+3.5u} 0 {tsleep+3.502u} {high} {tsleep+3.7u} {high} {tsleep+3.702u} 0
+ {tsleep+4.5u} 0 {tsleep+4.502u} {high} {tsleep+4.7u} {high} {tsleep+4.702u} 0
+ {tsleep+5.0u} 0 {tsleep+5.002u} {high} {tsleep+5.2u} {high} {tsleep+5.202u} 0
+ {tsleep+5.5u} 0 {tsleep+5.502u} {vdd})
Xsmpbuf smp strobectl vdd 0 sg13g2_buf_1

* last gain stage
Vcarrier source 0 dc 0 ac 1 sin(0 {drive*carrier} 915meg {tsleep} 0)
Xsource source rf last_stage

Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb vpark vcas core

.tran {tstep} {tsleep+5.7u} 0 {tmax}

.control
set num_threads=1
option noinit
save v(q) v(qb) v(vdd) v(en) v(xcore.xdet.gate) v(xcore.ap) v(xcore.an) v(target)

* drive level from the window's operating point
alterparam awake=1
reset
op
let target = v(target)
set targetvalue = "$&target"
ac lin 1 915meg 915meg
let drive = $targetvalue/mag(v(xcore.xdet.gate))
set drivevalue = "$&drive"
alterparam awake=0
alterparam drive=$drivevalue

* tran1: carrier, tran2: no carrier, both strobed six times
* tran3: no carrier, last strobe only, to show what the earlier strobes leave behind
foreach run 1 2 3
  if $run = 1
    alterparam carrier=1
    alterparam multistrobe=1
  end
  if $run = 2
    alterparam carrier=0
  end
  if $run = 3
    alterparam multistrobe=0
  end
  reset
  * Trapezoidal integration keeps the carrier's amplitude at 12 points a period, where gear
  * damps it unless given 25. The runs without carrier keep gear for the latch's edges.
  if $run = 1
    option method=trap
  else
    option method=gear
  end
  run

  let gaterise = -1
  meas tran gaterise when v(en)=0.6 rise=1
  let decisions = vector(6)*0-1
  let preamp = vector(6)*0
  let k = 0
  foreach strobe 1.5u 2.5u 3.5u 4.5u 5.0u 5.5u
    let strobetime = $strobe
    let before = gaterise+strobetime-5n
    let after = gaterise+strobetime+0.15u
    let qlevel = -1
    let qblevel = -1
    let apbefore = 0
    let anbefore = 0
    meas tran qlevel find v(q) at=$&after
    meas tran qblevel find v(qb) at=$&after
    meas tran apbefore find v(xcore.ap) at=$&before
    meas tran anbefore find v(xcore.an) at=$&before
    if qlevel > 0.9*v(vdd)[0] & abs(qblevel) < 0.1*v(vdd)[0]
      let decisions[k] = 1
    end
    if abs(qlevel) < 0.1*v(vdd)[0] & qblevel > 0.9*v(vdd)[0]
      let decisions[k] = 0
    end
    let preamp[k] = apbefore-anbefore
    let k = k+1
  end
  if gaterise < 0
    let decisions = vector(6)*0-1
  end

  * gate amplitude over 50 ns between the last two strobes
  if $run = 1
    let from = gaterise+5.3u
    let to = gaterise+5.35u
    let gatemax = 0
    let gatemin = 0
    meas tran gatemax max v(xcore.xdet.gate) from=$&from to=$&to
    meas tran gatemin min v(xcore.xdet.gate) from=$&from to=$&to
    if gaterise > 0 & gatemax > gatemin
      let gatemv = 500*(gatemax-gatemin)
      echo "gate_mv = $&gatemv"
    end
  end
end

* earliest strobe from which every later one decides right, latest first
let disturbance = 1e3*vecmax(abs(tran2.preamp-tran3.preamp))
echo "strobe_disturb_mv = $&disturbance"
let carrierlast = tran1.decisions[5]
let quietlast = tran2.decisions[5]
echo "dec_carrier_5p5 = $&carrierlast"
echo "dec_quiet_5p5 = $&quietlast"

* carrier step at the preamp output just before the 5.5 us strobe
let preampstep = 1e3*(tran1.preamp[5]-tran2.preamp[5])
echo "preamp_step_mv = $&preampstep"
compose strobes values 1.5 2.5 3.5 4.5 5.0 5.5
let window = -1
let unbroken = 1
let k = 5
while k >= 0
  if tran1.decisions[k] = 1 & tran2.decisions[k] = 0 & unbroken = 1
    let window = strobes[k]
  else
    let unbroken = 0
  end
  let k = k-1
end
if window > 0
  echo "window_us = $&window"
end
.endc
.end
