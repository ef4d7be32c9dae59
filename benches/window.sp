window placeholder
Vdd vdd 0 {vdd}
Iref vdd iref 1u
Xbias vdd 0 iref vbp vbn vbdet bias_tree
.control
set num_threads=1
op
print v(vbdet) v(vbn) v(vbp)
.endc
.end
