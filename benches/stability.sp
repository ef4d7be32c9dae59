stability: loop gain of the input stage's shunt feedback by double injection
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

* The input stage is the only stage with a feedback loop. It is broken between the stage's
* pins gate (x side, the inverter's gate node) and fb (y side, the feedback resistor's far
* end), with the source network in front and the rest of the chain behind it.
Vemf emf 0 0
Xsource emf rfin rf_source
Xbias vdd 0 iref vbp vbn vbdet vbgain vpark vcas vhold vhold1 bias_tree
Xin vdd 0 rfin rf1 en enb vbp dis vhold1 x_input y_input input_stage
Vprobe_input x_input y_input dc 0 ac 0
Iprobe_input 0 x_input dc 0 ac 0
Xg1 vdd 0 rf1 rf2 en enb vbgain dis vhold gain_stage
Xg2 vdd 0 rf2 rf3 en enb vbgain dis vhold gain_stage
Xg3 vdd 0 rf3 rf4 en enb vbgain dis vhold gain_stage_out
Xcore vdd 0 rf4 vbdet vthr vbn en enb dis smp q qb vpark vcas core
.include benches/chain_wires.inc
Xwires rf1 rf2 rf3 rf4 x_input chain_wires

.control
set num_threads=1
save x_input y_input vprobe_input#branch rfin rf1

let pm_min_deg = 360
foreach stage input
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

* closed input stage from 10 MHz to 10 GHz: how far its gain peaks above the band
alter vemf acmag=1
ac dec 20 10meg 10g
let closed_db = db(rf1/rfin)
meas ac closed_band_db find closed_db at=915e6
let input_peaking_db = vecmax(closed_db) - closed_band_db
let at_peak = closed_db ge vecmax(closed_db)
let input_peak_mhz = vecmax(at_peak*frequency)/1e6
echo "input_peaking_db = $&input_peaking_db"
echo "input_peak_mhz = $&input_peak_mhz"
.endc
.end
