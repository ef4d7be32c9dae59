* startup: gate rise after a full 994-cycle sleep (or sleep_us), mirror tree on
.include spice/core.spice
.include spice/chain.spice
.include benches/rf_source.inc

* supplies and reference
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
* gated=1 runs the reference only while EN is high, for the datasheet's comparison
.param gated=0
* sleep_us sets the sleep before the measured gate rise (make startup-gaps)
.param sleep_us=994
.param t_on={(995-sleep_us)*1u} t_off={(1001-sleep_us)*1u}
IREF vref iref pwl(0 {1u*(1-gated)} {t_on} {1u*(1-gated)} {t_on+20n} 1u {t_off} 1u
+ {t_off+20n} {1u*(1-gated)} 1001u {1u*(1-gated)} 1001.02u 1u)
VTH vthr vbdet 3m

* quiet RF port
VRF emf 0 0
XSRC emf rfin rf_source

* a 6 us window, sleep_us asleep (a full 994 by default), then a long window from 1001 us
VEN en_in 0 pwl(0 0 {t_on} 0 {t_on+1n} {vdd} {t_off} {vdd} {t_off+1n} 0 1001u 0 1001.001u {vdd})
VDIS dis_in 0 pwl(0 {vdd} {t_on} {vdd} {t_on+1n} 0 {t_off} 0 {t_off+1n} {vdd} 1001u {vdd} 1001.001u 0)
VSMP smp_in 0 0

XIP vdd 0 rfin iref vbdet vthr en_in dis_in smp_in dout chain
CDOUT dout 0 5f

.control
set num_threads=1
save xip.rf1 xip.rf2 xip.rf3 xip.xg3.drain2 xip.xin.rail xip.xg1.rail xip.xg2.rail xip.xg3.rail
+ xip.xcore.xdet_source xip.xcore.xrep_source xip.xcore.xdet_gate vbdet
+ xip.xcore.dp xip.xcore.dn xip.xcore.rp xip.xcore.rn xip.xcore.ap xip.xcore.an
tran 10n 1013u 1000u 20n

* table for the post script, from 1 us before the gate rise
let rf1 = v(xip.rf1)
let rf2 = v(xip.rf2)
let rf3 = v(xip.rf3)
* the last stage's own output; its coupling plate rf4 rests at vss
let rf4 = v(xip.xg3.drain2)
let rail_input = v(xip.xin.rail)
let rail_stage1 = v(xip.xg1.rail)
let rail_stage2 = v(xip.xg2.rail)
let rail_out = v(xip.xg3.rail)
* The core is drawn, and its extracted netlist is flat: x1/n becomes x1_n.
let source_detector = v(xip.xcore.xdet_source)
let source_replica = v(xip.xcore.xrep_source)
let gate = v(xip.xcore.xdet_gate)
let vbdet = v(vbdet)
let detector_p = v(xip.xcore.dp)
let detector_n = v(xip.xcore.dn)
let replica_p = v(xip.xcore.rp)
let replica_n = v(xip.xcore.rn)
let preamp_p = v(xip.xcore.ap)
let preamp_n = v(xip.xcore.an)
set wr_singlescale
set wr_vecnames
wrdata startup.txt rf1 rf2 rf3 rf4 rail_input rail_stage1 rail_stage2 rail_out
+ source_detector source_replica gate vbdet detector_p detector_n replica_p replica_n preamp_p preamp_n
.endc
.end
