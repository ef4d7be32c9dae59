# VBDET moves by 0.2 V at gate rise

In sleep the detector's and replica's outputs were discharged to vss and their tails were open, so the pairs' sources followed their drains to ground while the gates stayed at VBDET (about 0.55 V). The pairs' channels were then inverted, and their 900 um² of gate held about 3 pC. At gate rise the sources climbed to about 0.4 V, the channels emptied, and that charge returned into VBDET and the RF gate. A chain transient at tt (the startup bench, after a full 994-cycle sleep) showed VBDET rising from 0.555 V to 0.79 V within 0.2 us of gate rise and taking about 11 us to come back within 0.3 mV. The startup row was missed at every corner (10.9 us at tt, 11.5 us at ss_hot, 11.0 us at ss_cold).

A scratch copy of `benches/core_startup.sp` with the old circuit at ss_cold gave VBDET +139 mV and 10.5 us to 0.3 mV.

Fix: the discharge switches now pull the outputs to `vpark`, a level about 50 mV above the pair's window source, taken from a leg of the tree of its own. In sleep the pair's drains, its source and the outputs all settle at vpark with no current, so the channel holds about the charge it has in the window. Cascodes between the pair and the outputs keep the drains' swing at gate rise to about 0.14 V (see "Drain overlap kicks VBDET"). `signoff sim signoff/wake.toml core_startup --corner ss_cold` now gives VBDET +0.8 and −1.5 mV, back within 0.3 mV after 1.0 us, and the RF gate within 0.3 mV of VBDET after 0.6 us.
