# Turn-on bench stopped at the gate rise

`benches/turnon.sp` runs the whole chain through a gate rise after a full sleep with the carrier on, then without it. On the final gain stages the run with the tree on stopped with 'timestep too small' in three cases: at tt with reltol 1e-3 (5 us after the gate rise, node vthr) and 5e-4 (0.11 us after it, node iref), and at ss_cold with 3e-4 in the run without carrier (0.17 us after it, node vthr). The same design ran through at tt with 3e-4, and at ss_hot and ss_cold with 1e-3 (`make turnon`, `build/signoff/turnon`, and `signoff sim signoff/wake.toml turnon --corner tt --at gated=0,1 --out build/signoff/turnon_tt` with the tolerance edited in scratch copies).

Cause: not found. Two of the three stops come within 0.2 us of the gate rise, as in the chain bench's stop at ff_hot (failure note "Chain stopped at its first gate rise at ff_hot"), and no node floats.

Fix, partial: the bench runs at 3e-4, which served at tt and ss_hot. The datasheet takes its ss_cold row from the run at 1e-3, and says so.
