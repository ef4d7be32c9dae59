# One tree finger sets every gain stage's current

All three gain stages mirror a single 0.15 um by 0.13 um NMOS finger in the bias tree. Its threshold sigma is about 28 mV, and in moderate inversion that moves the stage currents by roughly 30%. Five mismatch samples of `gain_stage` at ss_cold (`ngspice -b build/gain/mc/d1.sp` to `d5.sp`, `mos_ss_mismatch`, seeds 1 to 5) gave branch currents of 100, 75, 102, 48 and 109 uA against 90 uA nominal, and stage gains from 5.2 to 11.7 dB. Because every stage copies the same finger, the errors add in the chain.

Not fixed. A larger leg current (more fingers in the leg at the same density) is the direct cure and costs sleep current. Source degeneration of the mirror and its leg by an rppd would cut the sensitivity by about three times for 0.1 V of headroom.
