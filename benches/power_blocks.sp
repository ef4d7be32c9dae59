* power_blocks: sleep current and window charge of each block of the chain
.include spice/core.spice
.include benches/rf_source.inc

* supplies; IREF has its own so that I(VDD) leaves the reference out
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 1u
VTH vthr vbdet 3m

* one zero-volt source per block
Vtree vdd vdd_tree 0
Vinput vdd vdd_input 0
Vstage1 vdd vdd_stage1 0
Vstage2 vdd vdd_stage2 0
Vstage_out vdd vdd_stage_out 0
Vcore vdd vdd_core 0
Vdrivers vdd vdd_drivers 0

* quiet RF port
VRF emf 0 0
XSRC emf rfin rf_source

* one window at 5 us, strobe in its last half cycle
VEN en_in 0 pulse(0 {vdd} 5u 1n 1n 6u 1)
VDIS dis_in 0 pulse({vdd} 0 5u 1n 1n 6u 1)
VSMP smp_in 0 pulse(0 {vdd} 10.5u 1n 1n 0.5u 1)

* chain as the IP wires it, block by block
XBIAS vdd_tree 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
XIN vdd_input 0 rfin rf1 en enb vbp dis vhold1 gin gin input_stage_qs
XG1 vdd_stage1 0 rf1 rf2 en enb vbgain dis vhold gain_stage_qs
XG2 vdd_stage2 0 rf2 rf3 en enb vbgain dis vhold gain_stage_qs
XG3 vdd_stage_out 0 rf3 rf4 en enb vbgain dis vhold gain_stage_out_qs
XCORE vdd_core 0 rf4 vbdet vthr vbn en enb dis smp q qb vpark vcas core

* switch drivers
XDEN en en_in vdd_drivers 0 sg13g2_buf_4
XDENB enb en_in vdd_drivers 0 sg13g2_inv_4
XDDIS dis dis_in vdd_drivers 0 sg13g2_buf_4
XDSMP smp smp_in vdd_drivers 0 sg13g2_buf_2
XDOUT dout q vdd_drivers 0 sg13g2_buf_1
CDOUT dout 0 5f

* wire loads
Cw_en en 0 60f
Cw_enb enb 0 60f
Cw_dis dis 0 30f
Cw_smp smp 0 10f
Cw_rf1 rf1 0 5f
Cw_rf2 rf2 0 5f
Cw_rf3 rf3 0 5f
Cw_rf4 rf4 0 10f

.control
set num_threads=1
save i(vdd) v(vdd) i(vtree) i(vinput) i(vstage1) i(vstage2) i(vstage_out) i(vcore) i(vdrivers)
tran 5n 60u 0 20n

* each block: sleep current from the tail, window charge above it from just before the window
foreach block tree input stage1 stage2 stage_out core drivers
  meas tran i_{$block} avg i(v{$block}) from=50u to=60u
  meas tran q_{$block} integ i(v{$block}) from=4u to=50u
  let current = i_{$block}*1e6
  let charge = (q_{$block} - i_{$block}*46u)*1e12
  echo "i_sleep_{$block}_ua = $&current"
  echo "q_window_{$block}_pc = $&charge"
end

* totals as the power bench takes them
meas tran vsup avg v(vdd) from=50u to=60u
meas tran i_sleep avg i(vdd) from=50u to=60u
meas tran q_run integ i(vdd) from=4u to=50u
let q_window = -q_run + i_sleep*46u
let p_avg_uw = 1e6*vsup*(-i_sleep + q_window/1m)
let i_sleep_ua = -i_sleep*1e6
let q_window_pc = q_window*1e12
echo "i_sleep_ua = $&i_sleep_ua"
echo "q_window_pc = $&q_window_pc"
echo "p_avg_uw = $&p_avg_uw"
.endc
.end
