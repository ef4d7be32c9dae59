window: gate rise to a latched decision, core behind the last gain stage
.include spice/core.spice

* fullsleep=1 starts the window after 994 us asleep
.param fullsleep=0
.param tsleep={fullsleep ? 994u : 0.5u}
.param tstrobe=5.5u carrier=1 awake=0 drive=30m
.param period={1/915meg}
.param tstep={carrier ? period/28 : 2n}

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet bias_tree
Vthreshold vthr vbdet 3m

* gate, discharge and strobe drives
* awake=1 holds the window state from t=0 for the drive level's .ac
Vgate gatectl 0 pulse({awake*vdd} {vdd} {tsleep} 2n 2n 1 2)
Xenbuf en gatectl vdd 0 sg13g2_buf_1
Xenbinv enb en vdd 0 sg13g2_inv_1
Xdisinv dis en vdd 0 sg13g2_inv_1
Vstrobe strobectl 0 pulse(0 {vdd} {tsleep+tstrobe} 2n 2n 1 2)
Xsmpbuf smp strobectl vdd 0 sg13g2_buf_1

* last gain stage: 500 ohm at 0.55 V
* Its output sags 0.45 V while asleep and steps back at gate rise, which kicks the RF gate.
Vlevel level 0 pwl(0 {0.55-0.45*(1-awake)} {tsleep} {0.55-0.45*(1-awake)} {tsleep+20n} 0.55)
Vcarrier source level dc 0 ac 1 sin(0 {drive*carrier} 915meg {tsleep} 0)
Rsource source rf 500

Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb core

.tran {tstep} {tsleep+tstrobe+0.4u}

.control
set num_threads=1
save v(q) v(qb) v(vdd) v(en) v(xcore.xdet.gate)

* drive level from the window's operating point
alterparam awake=1
reset
ac lin 1 915meg 915meg
let drive = 31.6m/mag(v(xcore.xdet.gate))
set drivevalue = "$&drive"
destroy all
alterparam awake=0
alterparam drive=$drivevalue

* one run per strobe and carrier state, latest strobe first
set window = none
set unbroken = 1
foreach strobe 5.5u 5.0u 4.5u 3.5u 2.5u 1.5u
  foreach state 1 0
    alterparam tstrobe=$strobe
    alterparam carrier=$state
    reset
    run
    let last = length(v(q))-1
    let decision = -1
    if v(q)[last] > 0.9*v(vdd)[last] & v(qb)[last] < 0.1*v(vdd)[last]
      let decision = 1
    end
    if v(q)[last] < 0.1*v(vdd)[last] & v(qb)[last] > 0.9*v(vdd)[last]
      let decision = 0
    end
    if $state = 1
      set carrierdecision = "$&decision"
    else
      set quietdecision = "$&decision"
    end

    * gate amplitude over 50 ns ahead of the last strobe
    if $state = 1 & $strobe = 5.5u
      let gaterise = 0
      meas tran gaterise when v(en)=0.5*v(vdd) rise=1
      let from = gaterise+5.0u
      let to = gaterise+5.05u
      let gatemax = 0
      let gatemin = 0
      meas tran gatemax max v(xcore.xdet.gate) from=$&from to=$&to
      meas tran gatemin min v(xcore.xdet.gate) from=$&from to=$&to
      if gaterise > 0 & gatemax > gatemin
        let gatemv = 500*(gatemax-gatemin)
        echo "gate_mv = $&gatemv"
      end
    end
    destroy all
  end

  if $strobe = 5.5u
    echo "dec_carrier_5p5 = $carrierdecision"
    echo "dec_quiet_5p5 = $quietdecision"
  end
  if $carrierdecision = 1 & $quietdecision = 0 & $unbroken = 1
    set window = $strobe
  else
    set unbroken = 0
  end
end

* no figure unless the 5.5 us decisions are right
if $window ne none
  let windowus = $window*1e6
  echo "window_us = $&windowus"
end
.endc
.end
