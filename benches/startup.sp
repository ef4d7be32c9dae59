* startup: gate rise after a full 994-cycle sleep, mirror tree on
.include spice/core.spice
.include spice/chain.spice
.include benches/rf_source.inc

* supplies and reference
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 1u
VTH vthr vbdet 3m

* quiet RF port
VRF emf 0 0
XSRC emf rfin rf_source

* a window at 1 us, 994 us asleep, then a long window from 1001 us
VEN en_in 0 pwl(0 0 1u 0 1.001u {vdd} 7u {vdd} 7.001u 0 1001u 0 1001.001u {vdd})
VDIS dis_in 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 7u 0 7.001u {vdd} 1001u {vdd} 1001.001u 0)
VSMP smp_in 0 0

XIP vdd 0 rfin iref vbdet vthr en_in dis_in smp_in dout chain
CDOUT dout 0 5f

.control
set num_threads=1
save xip.rf1 xip.rf2 xip.rf3 xip.rf4 xip.xin.xcore.rail xip.xg1.xcore.rail xip.xg2.xcore.rail xip.xg3.xcore.rail
+ xip.xcore.xdet.source xip.xcore.xrep.source xip.xcore.xdet.gate vbdet
+ xip.xcore.dp xip.xcore.dn xip.xcore.rp xip.xcore.rn xip.xcore.ap xip.xcore.an
tran 10n 1013u 0 20n

let t_on = 1001u
let last = length(time) - 1
let after = time ge t_on

* gated nodes to 2% of their final values
let slowest = 0
foreach node xip.rf1 xip.rf2 xip.rf3 xip.rf4 xip.xin.xcore.rail xip.xg1.xcore.rail xip.xg2.xcore.rail xip.xg3.xcore.rail xip.xcore.xdet.source xip.xcore.xrep.source xip.xcore.ap xip.xcore.an
  let final = v($node)[last]
  let outside = abs(v($node) - final) gt 0.02*abs(final)
  let late = vecmax((time - t_on)*outside*after)
  if late gt slowest
    let slowest = late
  end
  echo "settle of $node: $&late"
end
let gated_us = slowest*1e6

* RF gate against VBDET to 0.3 mV
let outside = abs(v(xip.xcore.xdet.gate) - v(vbdet)) gt 0.3m
let gate_us = 1e6*vecmax((time - t_on)*outside*after)
let final = v(vbdet)[last]
let outside = abs(v(vbdet) - final) gt 0.3m
let vbdet_us = 1e6*vecmax((time - t_on)*outside*after)

* detector and replica outputs to 1 mV
let slowest = 0
foreach node xip.xcore.dp xip.xcore.dn xip.xcore.rp xip.xcore.rn
  let final = v($node)[last]
  let outside = abs(v($node) - final) gt 1m
  let late = vecmax((time - t_on)*outside*after)
  if late gt slowest
    let slowest = late
  end
end
let output_us = slowest*1e6

let settle_us = gated_us
if gate_us gt settle_us
  let settle_us = gate_us
end
if vbdet_us gt settle_us
  let settle_us = vbdet_us
end
if output_us gt settle_us
  let settle_us = output_us
end
echo "gated_us = $&gated_us"
echo "gate_us = $&gate_us"
echo "vbdet_us = $&vbdet_us"
echo "output_us = $&output_us"
echo "settle_us = $&settle_us"
.endc
.end
