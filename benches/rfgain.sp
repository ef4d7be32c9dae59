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

* chain as the IP wires it; the input stage's loop is closed on gin
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Xin vdd 0 rfin rf1 en enb vbp dis vhold1 gin gin input_stage
Xg1 vdd 0 rf1 rf2 en enb vbgain dis vhold gain_stage
Xg2 vdd 0 rf2 rf3 en enb vbgain dis vhold gain_stage
Xg3 vdd 0 rf3 rf4 en enb vbgain dis vhold gain_stage_out
Xcore vdd 0 rf4 vbdet vthr vbn en enb dis smp q qb vpark vcas core
.include benches/chain_wires.inc
Xwires rf1 rf2 rf3 rf4 gin chain_wires

* pre-layout chain (prelayout=1)
* Every RF device of the stages gets 20% more gate capacitance, gate to source, and every
* coupling MIM the parasitic of its bottom plate, which the cells put on the second terminal. The values are set in
* the control section from each device's size and each MIM's capacitance.
.param prelayout=0
Vprelayout prelayout 0 {prelayout}
Cpl_in_p xin.pgate xin.rail 1e-21
Cpl_in_n gin xin.nsource 1e-21
Cpl_g1_m1 xg1.gate1 xg1.source1 1e-21
Cpl_g1_m2 xg1.gate2 xg1.mid 1e-21
Cpl_g2_m1 xg2.gate1 xg2.source1 1e-21
Cpl_g2_m2 xg2.gate2 xg2.mid 1e-21
Cpl_g3_m1 xg3.gate1 xg3.source1 1e-21
Cpl_g3_m2 xg3.gate2 xg3.mid 1e-21
Cbp_in_block rfin 0 1e-21
Cbp_in_split xin.pgate 0 1e-21
Cbp_g1_in xg1.gate1 0 1e-21
Cbp_g1_cc xg1.gate2 0 1e-21
Cbp_g2_in xg2.gate1 0 1e-21
Cbp_g2_cc xg2.gate2 0 1e-21
Cbp_g3_in xg3.gate1 0 1e-21
Cbp_g3_cc xg3.gate2 0 1e-21
Cbp_g3_out rf4 0 1e-21

.control
set num_threads=1
save prelayout emf xsource.port rfin rf1 rf2 rf3 rf4 xg1.drain1 xg2.drain1 xg3.drain1 xcore.xdet.gate i(vdd)

op
let i_supply_ua = -i(vdd)*1e6
echo "i_supply_ua = $&i_supply_ua"

* pre-layout loads
* Gate capacitance under the RF model is about 1.05 fF per um of charge width at l=0.13u,
* which the kit takes as the drawn width plus 0.48 um a finger. A bottom plate on Metal5
* carries 7.14 aF/um2 and 27.5 aF/um of edge to the substrate, for a square MIM of
* 1.5 fF/um2.
if v(prelayout) > 0.5
  let gate_cap = 1.05e-9
  let extra = 0.2*gate_cap*(@n.xin.xmp.nsg13_lv_pmos[w] + 0.48e-6*@n.xin.xmp.nsg13_lv_pmos[nf])
  alter cpl_in_p $&extra
  let extra = 0.2*gate_cap*(@n.xin.xmn.nsg13_lv_nmos[w] + 0.48e-6*@n.xin.xmn.nsg13_lv_nmos[nf])
  alter cpl_in_n $&extra
  let extra = 0.2*gate_cap*(@n.xg1.xm1.nsg13_lv_nmos[w] + 0.48e-6*@n.xg1.xm1.nsg13_lv_nmos[nf])
  alter cpl_g1_m1 $&extra
  let extra = 0.2*gate_cap*(@n.xg1.xm2.nsg13_lv_nmos[w] + 0.48e-6*@n.xg1.xm2.nsg13_lv_nmos[nf])
  alter cpl_g1_m2 $&extra
  let extra = 0.2*gate_cap*(@n.xg2.xm1.nsg13_lv_nmos[w] + 0.48e-6*@n.xg2.xm1.nsg13_lv_nmos[nf])
  alter cpl_g2_m1 $&extra
  let extra = 0.2*gate_cap*(@n.xg2.xm2.nsg13_lv_nmos[w] + 0.48e-6*@n.xg2.xm2.nsg13_lv_nmos[nf])
  alter cpl_g2_m2 $&extra
  let extra = 0.2*gate_cap*(@n.xg3.xm1.nsg13_lv_nmos[w] + 0.48e-6*@n.xg3.xm1.nsg13_lv_nmos[nf])
  alter cpl_g3_m1 $&extra
  let extra = 0.2*gate_cap*(@n.xg3.xm2.nsg13_lv_nmos[w] + 0.48e-6*@n.xg3.xm2.nsg13_lv_nmos[nf])
  alter cpl_g3_m2 $&extra
  let area = @c.xin.xci.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_in_block $&plate
  let area = @c.xin.xcg.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_in_split $&plate
  let area = @c.xg1.xci.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_g1_in $&plate
  let area = @c.xg1.xcc.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_g1_cc $&plate
  let area = @c.xg2.xci.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_g2_in $&plate
  let area = @c.xg2.xcc.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_g2_cc $&plate
  let area = @c.xg3.xci.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_g3_in $&plate
  let area = @c.xg3.xcc.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_g3_cc $&plate
  let area = @c.xg3.xcx.c1[capacitance]/1.5e-3
  let plate = 7.14e-6*area + 27.5e-12*4*sqrt(area)
  alter cbp_g3_out $&plate
  let added_ff = 1e15*(@cpl_in_p[capacitance] + @cpl_in_n[capacitance] + @cpl_g1_m1[capacitance] + @cpl_g1_m2[capacitance] + @cpl_g2_m1[capacitance] + @cpl_g2_m2[capacitance] + @cpl_g3_m1[capacitance] + @cpl_g3_m2[capacitance])
  echo "prelayout_gate_ff = $&added_ff"
  let added_ff = 1e15*(@cbp_in_block[capacitance] + @cbp_in_split[capacitance] + @cbp_g1_in[capacitance] + @cbp_g1_cc[capacitance] + @cbp_g2_in[capacitance] + @cbp_g2_cc[capacitance] + @cbp_g3_in[capacitance] + @cbp_g3_cc[capacitance] + @cbp_g3_out[capacitance])
  echo "prelayout_plate_ff = $&added_ff"
end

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
