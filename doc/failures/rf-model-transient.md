# RF model stopped the chain's transients at turn-off

The first CI run with the RF model (`rfmode=1`) on every device that carries the carrier stopped three of its thirteen chain-level runs with 'timestep too small': the chain bench at tt and ss_cold (8.5 us, the first window's turn-off, at the output stage's and the first stage's lower gates) and the sleep bench at ff_hot (7.0 us, its window's turn-off). Copies of the failing decks, run on their own, failed the same way with more Newton iterations (`itl4=100`), a node shunt (`rshunt`), larger gmin, abstol, chgtol or vntol, 10 ns bridge edges, a weaker pull-down of the upper gates, and without the output stage's sleep hold; trapezoidal integration passed the sleep case but stopped the chain bench at 2.5 us in the source's coil. With `rfmode=1` taken off the RF stages' devices alone, the sleep case at ff_hot ran through (5.21 uA).

Fix: the stage cells take a parameter `rf` (default 1, the RF model), and `chain` instantiates them with `rf=0`. The AC benches (rfgain, stability) build the chain from the cells themselves and keep the RF model, so the gain row is judged with it. The transient benches through `chain` (chain, startup, sleep, power) see quasi-static RF stages, which give more gain at 915 MHz than the RF model, because the model's extra capacitance per finger is left out. The decode rows are therefore judged with more gain ahead of the detector than the AC figure says. The detector's RF transistor keeps the RF model everywhere.

One offset sample (seed 11) stopped the same way at 6 ns of a bisection try, started from the latch's metastable operating point. A nodeset that starts the set-reset latch decided let the same sample run through (offset_per_step 0.166, copy of the CI run's deck).
