* turnon: the whole chain deciding after a full sleep, mirror tree on or gated with EN
.include spice/core.spice
.include spice/chain.spice
.include benches/rf_source.inc

* gated=1 runs the reference only while EN is high, as a tree that sleeps with the chain
.param gated=0 carrier=1

* supplies and reference
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref pwl(0 {1u*(1-gated)} 1u {1u*(1-gated)} 1.02u 1u 7u 1u 7.02u {1u*(1-gated)}
+ 1001u {1u*(1-gated)} 1001.02u 1u)
VTH vthr vbdet 3m

* -60 dBm at 915 MHz from the second gate rise
Venv env 0 pwl(0 0 1001u 0 1001.01u {carrier})
BRF emf 0 v = 632u*v(env)*sin(2*3.141592653589793*915e6*time)
XSRC emf rfin rf_source

* a window at 1 us, 994 us asleep, then the window under test from 1001 us
VEN en_in 0 pwl(0 0 1u 0 1.001u {vdd} 7u {vdd} 7.001u 0 1001u 0 1001.001u {vdd})
VDIS dis_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 7u 0 7.001u {vdd} 1001u {vdd} 1001.001u 0)

* strobes 1.5, 2.5, 3.5, 4.5, 5.0 and 5.5 us after the gate rise, 0.2 us each
VSMP smp_in 0 pwl(0 0
+ 1002.5u 0 1002.502u {vdd} 1002.7u {vdd} 1002.702u 0
+ 1003.5u 0 1003.502u {vdd} 1003.7u {vdd} 1003.702u 0
+ 1004.5u 0 1004.502u {vdd} 1004.7u {vdd} 1004.702u 0
+ 1005.5u 0 1005.502u {vdd} 1005.7u {vdd} 1005.702u 0
+ 1006.0u 0 1006.002u {vdd} 1006.2u {vdd} 1006.202u 0
+ 1006.5u 0 1006.502u {vdd} 1006.7u {vdd} 1006.702u 0)

XIP vdd 0 rfin iref vbdet vthr en_in dis_in smp_in dout chain
CDOUT dout 0 5f

* tighter than the chain bench: at 5e-4 the tree-on run at tt stopped with 'timestep too small' at gate rise
.option reltol=3e-4

.control
set num_threads=1
save v(xip.q) v(xip.qb) v(xip.xcore.ap) v(xip.xcore.an) v(vdd) v(xip.xcore.xdet_gate)

* run 1 with the carrier, run 2 without, which goes on to 12 us for the settled preamp level
foreach run 1 2
  if $run = 1
    alterparam carrier=1
    reset
    tran 10n 1006.9u 1000u 1u
  else
    alterparam carrier=0
    reset
    tran 10n 1013u 1000u 1u
  end
  let decisions = vector(6)*0-1
  let preamp = vector(6)*0
  let k = 0
  foreach strobe 1.5u 2.5u 3.5u 4.5u 5.0u 5.5u
    let strobetime = $strobe
    let before = 1001u+strobetime-5n
    let after = 1001u+strobetime+0.15u
    let qlevel = -1
    let qblevel = -1
    let apbefore = 0
    let anbefore = 0
    meas tran qlevel find v(xip.q) at=$&after
    meas tran qblevel find v(xip.qb) at=$&after
    meas tran apbefore find v(xip.xcore.ap) at=$&before
    meas tran anbefore find v(xip.xcore.an) at=$&before
    if qlevel > 0.9*v(vdd)[0] & abs(qblevel) < 0.1*v(vdd)[0]
      let decisions[k] = 1
    end
    if abs(qlevel) < 0.1*v(vdd)[0] & qblevel > 0.9*v(vdd)[0]
      let decisions[k] = 0
    end
    let preamp[k] = 1e3*(apbefore-anbefore)
    let k = k+1
  end
  if $run = 1
    let gatemax = 0
    let gatemin = 0
    meas tran gatemax max v(xip.xcore.xdet_gate) from=1006.3u to=1006.35u
    meas tran gatemin min v(xip.xcore.xdet_gate) from=1006.3u to=1006.35u
    let gatemv = 500*(gatemax-gatemin)
  end
  if $run = 2
    let apsettled = 0
    let ansettled = 0
    meas tran apsettled find v(xip.xcore.ap) at=1012.9u
    meas tran ansettled find v(xip.xcore.an) at=1012.9u
    let settled = 1e3*(apsettled-ansettled)
  end
end

* earliest strobe from which every later one decides right
compose strobes values 1.5 2.5 3.5 4.5 5.0 5.5
let decide = -1
let unbroken = 1
let k = 5
while k >= 0
  if tran1.decisions[k] = 1 & tran2.decisions[k] = 0 & unbroken = 1
    let decide = strobes[k]
  else
    let unbroken = 0
  end
  let k = k-1
end
if decide > 0
  echo "decide_us = $&decide"
end
let carrierlast = tran1.preamp[5]
let quietlast = tran2.preamp[5]
let quietsettled = tran2.settled
let gateamplitude = tran1.gatemv
echo "gate_mv = $&gateamplitude"
echo "preamp_carrier_5p5_mv = $&carrierlast"
echo "preamp_quiet_5p5_mv = $&quietlast"
echo "preamp_quiet_settled_mv = $&quietsettled"
.endc
.end
