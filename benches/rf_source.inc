* 50 ohm generator and the off-chip series inductor with Q = 30 at 915 MHz
.subckt rf_source emf rfin
.param lseries=52n
Rsource emf port 50
Lseries port coil {lseries}
Rcoil coil rfin {2*3.14159265*915e6*lseries/30}
.ends rf_source
