* core: detector, replica, preamp and latch
.subckt core vdd vss rf vbdet vthr vbn en enb dis smp q qb vpark vcas

Xdet vdd vss rf vbdet vbdet dp dn en enb dis vbn vpark vcas detector
Xrep vdd vss vss vthr vbdet rp rn en enb dis vbn vpark vcas detector
Xpre vdd vss dp dn rp rn ap an en enb dis vbn preamp
Xsa vdd vss ap an smp q qb strongarm

.ends core
