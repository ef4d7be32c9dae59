core_startup: detector, replica and tree through one gate rise after 100 us asleep
.include spice/core.spice
.include benches/last_stage.inc

* supply and bias
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Vthreshold vthr vbdet 3m

* a window from 1 to 7 us, asleep until 107 us, then a long window
Vgate gatectl 0 pwl(0 0 1u 0 1.002u {vdd} 7u {vdd} 7.002u 0 107u 0 107.002u {vdd})
Xenbuf en gatectl vdd 0 sg13g2_buf_1
Xenbinv enb en vdd 0 sg13g2_inv_1
Xdisinv dis en vdd 0 sg13g2_inv_1
Vstrobe smp 0 0

* last gain stage, quiet, so only the core's own charge reaches VBDET
Xsource 0 rf last_stage

Xcore vdd 0 rf vbdet vthr vbn en enb dis smp q qb vpark vcas core

.tran 2n 117u 0 20n

.control
set num_threads=1
option noinit
save v(vbdet) v(xcore.xdet.gate) v(xcore.xdet.source) v(xcore.xrep.source) v(xcore.dp) v(xcore.dn)
+ v(xcore.rp) v(xcore.rn) v(vpark) v(vcas) v(xcore.xdet.drainn) v(xcore.xdet.drainp)
+ @n.xcore.xdet.xmts.nsg13_lv_nmos[ids] @n.xcore.xrep.xmts.nsg13_lv_nmos[ids]
+ @n.xcore.xdet.xmdp.nsg13_lv_nmos[ids] @n.xcore.xdet.xmdn.nsg13_lv_nmos[ids]
run

* levels asleep and at the end
let vbdet = v(vbdet)
let offset = v(xcore.xdet.gate)-v(vbdet)
meas tran vbdet_sleep find v(vbdet) at=106.9u
meas tran vbdet_final find v(vbdet) at=117u
meas tran source_sleep find v(xcore.xdet.source) at=106.9u
meas tran source_window find v(xcore.xdet.source) at=117u
meas tran drain_window find v(xcore.xdet.drainp) at=117u
meas tran vpark_sleep find v(vpark) at=106.9u
meas tran vbdet_max max v(vbdet) from=107u to=110u
meas tran vbdet_min min v(vbdet) from=107u to=110u
meas tran tail_peak max @n.xcore.xdet.xmts.nsg13_lv_nmos[ids] from=107u to=110u
meas tran discharge_leak find @n.xcore.xdet.xmdp.nsg13_lv_nmos[ids] at=106.9u
let up = 1e3*(vbdet_max-vbdet_final)
let down = 1e3*(vbdet_final-vbdet_min)
let pair_vds = drain_window-source_window
let park_above = 1e3*(vpark_sleep-source_window)
let tail_ua = 1e6*tail_peak
echo "vbdet_v = $&vbdet_final"
echo "vbdet_up_mv = $&up"
echo "vbdet_down_mv = $&down"
echo "source_sleep_v = $&source_sleep"
echo "source_window_v = $&source_window"
echo "park_above_source_mv = $&park_above"
echo "pair_vds_v = $&pair_vds"
echo "tail_peak_ua = $&tail_ua"

* table for the post script and the notes
let source_detector = v(xcore.xdet.source)
let source_replica = v(xcore.xrep.source)
let vpark = v(vpark)
let gate = v(xcore.xdet.gate)
let detector_p = v(xcore.dp)
let detector_n = v(xcore.dn)
let replica_p = v(xcore.rp)
let replica_n = v(xcore.rn)
let tail_detector = @n.xcore.xdet.xmts.nsg13_lv_nmos[ids]
let tail_replica = @n.xcore.xrep.xmts.nsg13_lv_nmos[ids]
let discharge = @n.xcore.xdet.xmdp.nsg13_lv_nmos[ids]
set wr_singlescale
set wr_vecnames
wrdata core_startup.txt vbdet offset source_detector source_replica vpark tail_detector tail_replica discharge
+ gate detector_p detector_n replica_p replica_n
.endc
.end
