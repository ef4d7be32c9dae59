# Chain stopped at its first gate rise at ff_hot

After the gain stages got their larger lower loads and narrower upper device (failure note "RF gain under 40 dB at the hot low-supply crossings"), `signoff sim signoff/wake.toml chain --corner tt,ss_hot,ss_cold,ff_hot -j 4 --out build/signoff/v_chain` decoded 0, 1, 0 at tt, ss_hot and ss_cold, but stopped at ff_hot with 'timestep too small' at 2.53 us, about 30 ns after the first gate rise (trouble with node iref).

Cause: not found. The same deck with `rshunt=1e12` or with `abstol=1e-11` stopped at the same instant (naming vbn and vthr as the trouble), so no node is floating; the stop follows the step control through the gate rise at the fast corner, as the first stop at ff_hot that the tree's 0.6 pF on the reference node cured. An earlier step of the same change, with other load values, had run through at ff_hot.

Fix: the chain bench's relative tolerance is 5e-4 instead of 1e-3. The scratch copy of the ff_hot deck with that tolerance (build/t_cff, not kept) ran through and decoded 0, 1, 0 in about 10 minutes.
