* chain: 0,1,0 at -60 dBm decoded by the whole chain with the sequencer in d_cosim
.include spice/core.spice
.include spice/chain.spice
.include benches/rf_source.inc

* supplies and reference
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 1u
VTH vthr vbdet 3m

* RF: -60 dBm on a matched load (632 uV EMF behind 50 ohm), 915 MHz, carrier in the middle bit only
Venv env 0 pwl(0 0 9.3u 0 9.31u 1 15.5u 1 15.51u 0)
BRF emf 0 v = 632u*v(env)*sin(2*3.141592653589793*915e6*time)
XSRC emf rfin rf_source

* 1 MHz clock through a kit buffer, reset released at 2.2 us
Vclk clk_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
XCLK clk_analog clk_source vdd 0 sg13g2_buf_1
Vrst rst_analog 0 pwl(0 0 2.2u 0 2.202u {vdd})

* sequencer: window_len 6, sleep_len 1
* Digital nets carry a _logic suffix: a digital net named like an analog one (dout) breaks the analog net.
Ahigh high logic_high
Alow low logic_low
Ain [clk_analog rst_analog dout_analog] [clk rst_n dout_logic] logic_in
Aseq [clk rst_n low dout_logic low high high low low low low low low low low low low high]
+ [en_logic dis_logic smp_logic bit_logic valid_logic wake_logic] wake_seq_model
Aout [en_logic dis_logic smp_logic bit_logic valid_logic] [en_in dis_in smp_in bit_out_analog bit_valid_analog] logic_out

* the IP
XIP vdd 0 rfin iref vbdet vthr en_in dis_in smp_in dout chain

* DOUT back through a kit buffer
XDOUT dout_analog dout vdd 0 sg13g2_buf_1

.model wake_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/wake_seq_cosim.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model logic_high d_pullup
.model logic_low d_pulldown

* At the configuration's reltol of 1e-4 the carrier holds the step near 20 ps, twice the CPU budget.
* 5e-4 still leaves the steps to the carrier away from the gate rises; at 1e-3 the first gate rise
* at ff_hot stopped with 'timestep too small'.
.option reltol=5e-4
* XSPICE devices drop the truncation tolerance to 1, which held the step near 30 ps
* through the chain's sleep. 7 is ngspice's own default for the analog devices.
.option xtrtol=7

.control
set num_threads=1
save bit_out_analog bit_valid_analog en_in
tran 10n 24u

* table for the post script: each bit is read as bit_valid falls
let bit_out = v(bit_out_analog)
let bit_valid = v(bit_valid_analog)
set wr_singlescale
set wr_vecnames
wrdata chain.txt bit_out bit_valid
.endc
.end
