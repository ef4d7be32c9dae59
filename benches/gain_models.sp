gain_models: RF gain of the stages on the kit's RF model beside their quasi-static twins
.include benches/rf_source.inc
.include spice/core.spice

* supply and gates
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vdis dis 0 0
Vsmp smp 0 0

* -60 dBm available from the generator, one generator a chain
Vemf emf 0 dc 0 ac 632.5u

* RF model, as in rfgain
Iref_rf vdd iref_rf 1u
Vthr_rf vthr_rf vbdet_rf 3m
Xsource_rf emf rfin_rf rf_source
Xbias_rf vdd 0 iref_rf vbp_rf vbn_rf vbdet_rf vbgain_rf vpark_rf vcas_rf vhold_rf vhold1_rf bias_tree
Xin_rf vdd 0 rfin_rf rf1_rf en enb vbp_rf dis vhold1_rf gin_rf gin_rf input_stage
Xg1_rf vdd 0 rf1_rf rf2_rf en enb vbgain_rf dis vhold_rf gain_stage
Xg2_rf vdd 0 rf2_rf rf3_rf en enb vbgain_rf dis vhold_rf gain_stage
Xg3_rf vdd 0 rf3_rf rf4_rf en enb vbgain_rf dis vhold_rf gain_stage_out
Xcore_rf vdd 0 rf4_rf vbdet_rf vthr_rf vbn_rf en enb dis smp q_rf qb_rf vpark_rf vcas_rf core

* quasi-static twins, as in the chain-level transients
Iref_qs vdd iref_qs 1u
Vthr_qs vthr_qs vbdet_qs 3m
Xsource_qs emf rfin_qs rf_source
Xbias_qs vdd 0 iref_qs vbp_qs vbn_qs vbdet_qs vbgain_qs vpark_qs vcas_qs vhold_qs vhold1_qs bias_tree
Xin_qs vdd 0 rfin_qs rf1_qs en enb vbp_qs dis vhold1_qs gin_qs gin_qs input_stage_qs
Xg1_qs vdd 0 rf1_qs rf2_qs en enb vbgain_qs dis vhold_qs gain_stage_qs
Xg2_qs vdd 0 rf2_qs rf3_qs en enb vbgain_qs dis vhold_qs gain_stage_qs
Xg3_qs vdd 0 rf3_qs rf4_qs en enb vbgain_qs dis vhold_qs gain_stage_out_qs
Xcore_qs vdd 0 rf4_qs vbdet_qs vthr_qs vbn_qs en enb dis smp q_qs qb_qs vpark_qs vcas_qs core

* wire loads between blocks, as in chain
.include benches/chain_wires.inc
Xwires_rf rf1_rf rf2_rf rf3_rf rf4_rf gin_rf chain_wires
Xwires_qs rf1_qs rf2_qs rf3_qs rf4_qs gin_qs chain_wires

.control
set num_threads=1
save xcore_rf.xdet.gate xcore_qs.xdet.gate
ac lin 27 902meg 928meg
let gain_rf_db = db(xcore_rf.xdet.gate/316.2e-6)
let gain_qs_db = db(xcore_qs.xdet.gate/316.2e-6)
let gain_rf_min_db = vecmin(gain_rf_db)
let gain_qs_min_db = vecmin(gain_qs_db)
let gain_models_db = gain_qs_min_db - gain_rf_min_db
echo "gain_rf_min_db = $&gain_rf_min_db"
echo "gain_qs_min_db = $&gain_qs_min_db"
echo "gain_models_db = $&gain_models_db"

* The twins are the same drawing with rfmode=0. Equal gains would mean that the simulated
* netlists carry one model for both, and the difference that the decode rows carry would
* go unmeasured.
if abs(gain_models_db) < 0.5
  echo "error: the quasi-static twins give the stages' own gain"
  quit 1
end
.endc
.end
