* sleep: supply current of the chain asleep after one window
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

* one window at 1 us, then asleep
VEN en_in 0 pulse(0 {vdd} 1u 1n 1n 6u 1)
VDIS dis_in 0 pulse({vdd} 0 1u 1n 1n 6u 1)
VSMP smp_in 0 pulse(0 {vdd} 6.5u 1n 1n 0.5u 1)

XIP vdd 0 rfin iref vbdet vthr en_in dis_in smp_in dout chain
CDOUT dout 0 5f

.control
set num_threads=1
save i(vdd) v(en_in)
tran 10n 60u 0 50n
meas tran i_avg avg i(vdd) from=50u to=60u
let i_sleep_ua = -i_avg*1e6
echo "i_sleep_ua = $&i_sleep_ua"
.endc
.end
