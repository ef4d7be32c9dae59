# Chain bench ran for 21 minutes

The first chain bench took 21 CPU minutes at tt. Two things set its time step. ngspice bounds the step by the `tran` print step when no maximum step is given, so `tran 100p 24u` forced 100 ps steps through the sleeps and the carrier-free windows. With the carrier present, the configuration's reltol of 1e-4 held the step near 20 ps.

Fix: `tran 10n 24u` lets the step grow to 10 ns away from the carrier, and the bench sets reltol to 1e-3, which still gives about 25 points a carrier period. The run takes about 11 CPU minutes per corner. The offset bench keeps 1e-4, because a sample run at 1e-3 moved its trip point by 1.9 mV.
