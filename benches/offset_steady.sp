offset_steady: trip point of the core held in its window state, from a slow threshold ramp
.include spice/core.spice
.include benches/last_stage.inc

* A 1 Tohm shunt on every node: without it two of the 40 samples stopped with
* 'timestep too small' where the ramp brings the latch to its metastable point.
.option rshunt=1e12

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree

* threshold ramp: 5 mV to -5 mV over 80 strobes, one every 0.5 us
Vthreshold vthr vbdet dc 3m pwl(0 5m 2u 5m 42u -5m)

* drives: the core stays in its window state from t=0
Vgate gatectl 0 {vdd}
Xenbuf en gatectl vdd 0 sg13g2_buf_1
Xenbinv enb en vdd 0 sg13g2_inv_1
Xdisinv dis en vdd 0 sg13g2_inv_1
Vstrobe strobectl 0 pulse(0 {vdd} 2u 2n 2n 0.2u 0.5u)
Xsmpbuf smp strobectl vdd 0 sg13g2_buf_1

* last gain stage, quiet
Xsource 0 rf last_stage

Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb vpark vcas core

.tran 2n 42.5u 0 4n

.control
set num_threads=1
option noinit
save v(q) v(vthr) v(vbdet)

* trip point: the threshold halfway between the last strobe that decides 0 and the first that decides 1
run
let tripped = -1
meas tran tripped when v(q)=0.6 rise=1 td=2.5u
let strobetime = floor((tripped-2u)/0.5u)*0.5u+2u
let midpoint = strobetime-0.25u
let threshold = v(vthr)-v(vbdet)
let trip = -1
meas tran trip find threshold at=$&midpoint
if tripped > 2.5u
  let offsetmv = 1e3*trip
  echo "offset_steady_mv = $&offsetmv"
end
.endc
.end
