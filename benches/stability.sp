stability: loop gain of each shunt-feedback stage by double injection
.include benches/rf_source.inc
.include spice/core.spice

* supply, reference and gates
Vdd vdd 0 {vdd}
Iref_a vdd iref_a 1u
Iref_b vdd iref_b 1u
Ven en 0 {vdd}
Venb enb 0 0
Vdis dis 0 0
Vsmp smp 0 0
Vthr_a vthr_a vbdet_a 3m
Vthr_b vthr_b vbdet_b 3m

* Each loop is broken between its gate node (x side) and its feedback resistor (y side).
* Chain a opens the input stage and stage 2, chain b opens stage 1 and the output stage,
* so every open stage has its real driver and its real load.

* chain a
Vemf_a emf_a 0 0
Xsource_a emf_a rfin_a rf_source
Xbias_a vdd 0 iref_a vbp_a vbn_a vbdet_a bias_tree
Xin_a vdd 0 rfin_a x_input rf1_a en enb vbp_a input_stage_core
Xin_a_feedback rf1_a y_input 0 input_stage_feedback
Vprobe_input x_input y_input dc 0 ac 0
Iprobe_input 0 x_input dc 0 ac 0
Xg1_a vdd 0 rf1_a rf2_a en enb vbp_a gain_stage
Xg2_a vdd 0 rf2_a x_stage2 rf3_a en enb vbp_a gain_stage_core
Xg2_a_feedback rf3_a y_stage2 0 gain_stage_feedback
Vprobe_stage2 x_stage2 y_stage2 dc 0 ac 0
Iprobe_stage2 0 x_stage2 dc 0 ac 0
Xg3_a vdd 0 rf3_a rf4_a en enb vbp_a gain_stage_out
Xcore_a vdd 0 rf4_a vbdet_a vthr_a vbn_a en enb dis smp q_a qb_a core
Cw_rf1_a rf1_a 0 5f
Cw_rf2_a rf2_a 0 5f
Cw_rf3_a rf3_a 0 5f
Cw_rf4_a rf4_a 0 10f

* chain b
Vemf_b emf_b 0 0
Xsource_b emf_b rfin_b rf_source
Xbias_b vdd 0 iref_b vbp_b vbn_b vbdet_b bias_tree
Xin_b vdd 0 rfin_b rf1_b en enb vbp_b input_stage
Xg1_b vdd 0 rf1_b x_stage1 rf2_b en enb vbp_b gain_stage_core
Xg1_b_feedback rf2_b y_stage1 0 gain_stage_feedback
Vprobe_stage1 x_stage1 y_stage1 dc 0 ac 0
Iprobe_stage1 0 x_stage1 dc 0 ac 0
Xg2_b vdd 0 rf2_b rf3_b en enb vbp_b gain_stage
Xg3_b vdd 0 rf3_b x_out rf4_b en enb vbp_b gain_stage_out_core
Xg3_b_feedback rf4_b y_out 0 gain_stage_out_feedback
Vprobe_out x_out y_out dc 0 ac 0
Iprobe_out 0 x_out dc 0 ac 0
Xcore_b vdd 0 rf4_b vbdet_b vthr_b vbn_b en enb dis smp q_b qb_b core
Cw_rf1_b rf1_b 0 5f
Cw_rf2_b rf2_b 0 5f
Cw_rf3_b rf3_b 0 5f
Cw_rf4_b rf4_b 0 10f

.control
set num_threads=1
save x_input y_input vprobe_input#branch x_stage1 y_stage1 vprobe_stage1#branch
save x_stage2 y_stage2 vprobe_stage2#branch x_out y_out vprobe_out#branch

let pm_min_deg = 360
foreach stage input stage1 stage2 out
  * voltage injection: Tv = -v(y)/v(x)
  alter vprobe_{$stage} acmag=1
  ac dec 40 100k 100g
  let tv = -v(y_{$stage})/v(x_{$stage})
  set voltage_plot = $curplot
  alter vprobe_{$stage} acmag=0

  * current injection: Ti = i(y side)/i(x side)
  alter iprobe_{$stage} acmag=1
  ac dec 40 100k 100g
  let ti = vprobe_{$stage}#branch/(1 - vprobe_{$stage}#branch)
  alter iprobe_{$stage} acmag=0

  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let low_db = loop_db[0]
  if low_db < 0
    echo "error: loop gain of $stage is below 1 at the sweep start"
    quit 1
  end
  meas ac f_{$stage} when loop_db=0 fall=last
  meas ac phase_{$stage} find loop_phase at=f_{$stage}
  let pm = 180 - abs(phase_{$stage})
  let f_mhz = f_{$stage}/1e6
  echo "pm_{$stage}_deg = $&pm"
  echo "f_unity_{$stage}_mhz = $&f_mhz"
  if pm < pm_min_deg
    let pm_min_deg = pm
  end
end
echo "pm_min_deg = $&pm_min_deg"
.endc
.end
