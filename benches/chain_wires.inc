* Estimated loads of the RF nets between the drawn blocks, as the chain level has them
* (spice/chain.spice), for the AC benches that wire the stages themselves
.subckt chain_wires rf1 rf2 rf3 rf4 gin
Cw_rf1 rf1 0 1.2f
Cw_rf2 rf2 0 1.2f
Cw_rf3 rf3 0 1.2f
Cw_rf4 rf4 0 5.5f
Cw_gin gin 0 0.1f
.ends chain_wires
