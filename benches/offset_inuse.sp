offset_inuse: trip point of the 5.5 us decision after a full sleep, no carrier
.include spice/core.spice

.param threshold=0
.param tsleep=994u

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas bias_tree
Vthreshold vthr vbdet {threshold}

* gate and discharge drives, as in the window bench
Vgate gatectl 0 pulse(0 {vdd} {tsleep} 2n 2n 1 2)
Xenbuf en gatectl vdd 0 sg13g2_buf_1
Xenbinv enb en vdd 0 sg13g2_inv_1
Xdisinv dis en vdd 0 sg13g2_inv_1

* one strobe, 5.5 us after gate rise
Vstrobe strobectl 0 pwl(0 0 {tsleep+5.5u} 0 {tsleep+5.502u} {vdd})
Xsmpbuf smp strobectl vdd 0 sg13g2_buf_1

* last gain stage: 500 ohm at 0.55 V, quiet
Vlevel rf 0 0.55

Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb vpark vcas core

.tran 2n {tsleep+5.7u} 0 1u

.control
set num_threads=1
option noinit
save v(q) v(qb) v(vdd) v(en)

* bisection of the threshold between +5 and -5 mV; a 1 is a decision for the carrier
* The bounds are kept in shell variables, because each run opens a new plot.
set lowvalue = -5m
set highvalue = 5m
repeat 9
  let low = $lowvalue
  let high = $highvalue
  let middle = (low+high)/2
  set middlevalue = "$&middle"
  alterparam threshold=$middlevalue
  reset
  run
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

* the trip point is the threshold between the last 1 and the first 0
let low = $lowvalue
let high = $highvalue
let trip = 500*(low+high)
if low > -5m & high < 5m
  echo "offset_inuse_mv = $&trip"
end
.endc
.end
