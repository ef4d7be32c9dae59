wake_seq through d_cosim with kit buffers at tt

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vdd=1.2
.temp 27

Vdd vdd 0 {vdd}

* Clock and reset
Vclk clk_source 0 PULSE(0 {vdd} 0.5u 2n 2n 498n 1u)
Xclk_buffer clk_analog clk_source vdd 0 sg13g2_buf_1
Vrst rst_source 0 PWL(0 0 0.2u 0 0.202u {vdd})
Aclk_bridge [clk_analog rst_source] [clk rst_n] logic_in

* Comparator stand-in: 1 in the first window, 0 in the second
Vdout dout_source 0 PWL(0 0 2u 0 2.002u {vdd} 8u {vdd} 8.002u 0)
Xdout_buffer dout_analog dout_source vdd 0 sg13g2_buf_1
Adout_bridge [dout_analog] [dout] logic_in

* Length pins: window_len 6, sleep_len 1
Ahigh high logic_high
Alow low logic_low

Asequencer [clk rst_n low dout low high high low low low low low low low low low low high]
+ [en dis smp bit_out bit_valid wake] sequencer

* Switch drivers
Aen_bridge [en dis smp bit_out] [en_logic dis_logic smp_logic bit_out_analog] logic_out
Xen_buffer en_analog en_logic vdd 0 sg13g2_buf_4
Xdis_buffer dis_analog dis_logic vdd 0 sg13g2_buf_4
Xsmp_buffer smp_analog smp_logic vdd 0 sg13g2_buf_2

* Estimated loads of the switch gates and the latch clock
Cen_load en_analog 0 200f
Cdis_load dis_analog 0 200f
Csmp_load smp_analog 0 50f

.model sequencer d_cosim simulation="ivlng" sim_args=["build/wake_seq_cosim.vvp"]
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model logic_high d_pullup
.model logic_low d_pulldown

.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi
set num_threads=1
option method=gear reltol=1e-4
save vdd en_analog dis_analog smp_analog bit_out_analog
tran 10n 15u

* Failed measures leave these values
let en_rise = -1
let en_fall = -1
let en_rise_next = -1
let smp_rise = -1
let smp_fall = -1
let dis_fall = -1
let dis_rise = -1
let bit_first = -1
let bit_second = -1

* Crossings at half supply, after the reset release
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran en_rise when v(en_analog)=half rise=1 td=0.3u
meas tran en_fall when v(en_analog)=half fall=1 td=0.3u
meas tran en_rise_next when v(en_analog)=half rise=2 td=0.3u
meas tran smp_rise when v(smp_analog)=half rise=1 td=0.3u
meas tran smp_fall when v(smp_analog)=half fall=1 td=0.3u
meas tran dis_fall when v(dis_analog)=half fall=1 td=0.3u
meas tran dis_rise when v(dis_analog)=half rise=1 td=0.3u
meas tran bit_first find v(bit_out_analog) at=7u
meas tran bit_second find v(bit_out_analog) at=14u

* Levels inside the window and in sleep
let in_window = en_rise + 3u
let in_sleep = en_fall + 0.5u
meas tran en_window find v(en_analog) at=in_window
meas tran dis_window find v(dis_analog) at=in_window
meas tran en_sleep find v(en_analog) at=in_sleep
meas tran dis_sleep find v(dis_analog) at=in_sleep

let smp_delay_us = (smp_rise - en_rise)/1u
let en_width_us = (en_fall - en_rise)/1u
let period_us = (en_rise_next - en_rise)/1u
let smp_after_en_ns = (smp_fall - en_fall)/1n
let dis_skew_fall_ns = (dis_fall - en_rise)/1n
let dis_skew_rise_ns = (dis_rise - en_fall)/1n
echo smp_delay_us = $&smp_delay_us
echo en_width_us = $&en_width_us
echo period_us = $&period_us
echo smp_after_en_ns = $&smp_after_en_ns
echo dis_skew_fall_ns = $&dis_skew_fall_ns
echo dis_skew_rise_ns = $&dis_skew_rise_ns

let measured = en_rise gt 0 and en_fall gt 0 and smp_rise gt 0 and smp_fall gt 0 and dis_rise gt 0 and dis_fall gt 0
if measured and abs(smp_delay_us - 5.5) lt 0.02
  echo PASS smp_delay
else
  echo FAIL smp_delay
end
if measured and abs(en_width_us - 6) lt 0.02 and abs(period_us - 7) lt 0.02
  echo PASS en_width
else
  echo FAIL en_width
end

* SMP may trail EN by no more than its own buffer
if measured and smp_after_en_ns lt 20
  echo PASS smp_fall
else
  echo FAIL smp_fall
end

let dis_levels = dis_window lt 0.1*supply and dis_sleep gt 0.9*supply and en_window gt 0.9*supply and en_sleep lt 0.1*supply
if measured and dis_levels and abs(dis_skew_fall_ns) lt 20 and abs(dis_skew_rise_ns) lt 20
  echo PASS dis_complement
else
  echo FAIL dis_complement
end
if bit_first gt 0.9*supply and bit_second gt -0.5 and bit_second lt 0.1*supply
  echo PASS bit_out
else
  echo FAIL bit_out
end
quit
.endc
.end
