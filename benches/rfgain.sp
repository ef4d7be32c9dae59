rfgain: 50 ohm source through the series inductor to the detector's RF gate
.include benches/rf_source.inc
.include spice/core.spice

* supply, reference and gates
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Ven en 0 {vdd}
Venb enb 0 0
Vdis dis 0 0
Vsmp smp 0 0
Vthr vthr vbdet 3m

* -60 dBm available from the generator
Vemf emf 0 dc 0 ac 632.5u
Xsource emf rfin rf_source

* chain as the IP wires it
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Xin vdd 0 rfin rf1 en enb vbp dis vhold1 input_stage
Xg1 vdd 0 rf1 rf2 en enb vbgain dis vhold gain_stage
Xg2 vdd 0 rf2 rf3 en enb vbgain dis vhold gain_stage
Xg3 vdd 0 rf3 rf4 en enb vbgain dis vhold gain_stage_out
Xcore vdd 0 rf4 vbdet vthr vbn en enb dis smp q qb vpark vcas core
Cw_rf1 rf1 0 5f
Cw_rf2 rf2 0 5f
Cw_rf3 rf3 0 5f
Cw_rf4 rf4 0 10f

.control
set num_threads=1
save emf xsource.port rfin rf1 rf2 rf3 rf4 xg1.drain1 xg2.drain1 xg3.drain1 xcore.xdet.gate i(vdd)

op
let i_supply_ua = -i(vdd)*1e6
echo "i_supply_ua = $&i_supply_ua"

* band edges first and last, 1 MHz steps
ac lin 27 902meg 928meg
let f = frequency
if abs(f[0] - 902e6) > 1 or abs(f[26] - 928e6) > 1
  echo "error: band points are off"
  quit 1
end

let gain_db = db(xcore.xdet.gate/316.2e-6)
let gain_min_db = vecmin(gain_db)
set wr_singlescale
set wr_vecnames
wrdata rfgain.txt gain_db
echo "gain_min_db = $&gain_min_db"

* return loss at the generator, into the coil and the chip
let s11_db = db(2*xsource.port/emf - 1)
let s11_max_db = vecmax(s11_db)
echo "s11_max_db = $&s11_max_db"

* stage by stage
let g_network_db = db(rfin/316.2e-6)
let g_input_db = db(rf1/rfin)
let g_stage1_db = db(rf2/rf1)
let g_stage2_db = db(rf3/rf2)
let g_out_db = db(xcore.xdet.gate/rf3)
let g_stage1_lower_db = db(xg1.drain1/rf1)
let g_stage1_upper_db = db(rf2/xg1.drain1)
let g_stage2_lower_db = db(xg2.drain1/rf2)
let g_stage2_upper_db = db(rf3/xg2.drain1)
let g_out_lower_db = db(xg3.drain1/rf3)
let g_out_upper_db = db(xcore.xdet.gate/xg3.drain1)
foreach stage network input stage1 stage1_lower stage1_upper stage2 stage2_lower stage2_upper out out_lower out_upper
  let low = g_{$stage}_db[0]
  let high = g_{$stage}_db[26]
  echo "g_{$stage}_902_db = $&low"
  echo "g_{$stage}_928_db = $&high"
end
.endc
.end
