* power: average power from sleep current and one window's charge
.include spice/core.spice
.include spice/chain.spice
.include benches/rf_source.inc

* supplies; IREF has its own so that I(VDD) leaves the reference out
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 1u
VTH vthr vbdet 3m

* quiet RF port
VRF emf 0 0
XSRC emf rfin rf_source

* one window at 5 us, strobe in its last half cycle
VEN en_in 0 pulse(0 {vdd} 5u 1n 1n 6u 1)
VDIS dis_in 0 pulse({vdd} 0 5u 1n 1n 6u 1)
VSMP smp_in 0 pulse(0 {vdd} 10.5u 1n 1n 0.5u 1)

XIP vdd 0 rfin iref vbdet vthr en_in dis_in smp_in dout chain
CDOUT dout 0 5f

.control
set num_threads=1
save i(vdd) v(vdd)
tran 5n 60u 0 20n

* sleep current from the tail, window charge above it from just before the window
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
