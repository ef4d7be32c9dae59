* core: detector, replica, preamp and latch
.subckt core vdd vss rf vbdet vthr vbn en enb dis smp q qb

Xdet vdd vss rf vbdet vbdet dp dn en enb dis vbn detector
Xrep vdd vss vss vthr vbdet rp rn en enb dis vbn detector
Xpre vdd vss dp dn rp rn ap an en enb dis vbn preamp
Xsa vdd vss ap an smp q qb strongarm

* wire loads
Cw_rf rf vss 20f
Cw_dp dp vss 10f
Cw_dn dn vss 10f
Cw_rp rp vss 10f
Cw_rn rn vss 10f
Cw_ap ap vss 10f
Cw_an an vss 10f
Cw_vbdet vbdet vss 30f
Cw_vthr vthr vss 20f
Cw_en en vss 20f
Cw_enb enb vss 20f
Cw_dis dis vss 20f
Cw_smp smp vss 10f
.ends core
