# The chain bench passed signoff's 30-minute limit

In the clean-clone CI run of commit 83cc52b, the chain bench at tt and ss_cold had not finished when signoff stopped it after 30 minutes, so the decode rows gave no value there and `signoff/wake.toml` ended with SIGNOFF FAIL (`build/signoff/wake/spec/chain/*/run.log` of that run). The same bench at ss_hot and ff_hot finished in 29 min 46 s and 29 min 15 s (from the times of its files), and the commit changed only documents and comments.

Cause: on the drawn chain every finger is a device of its own, and the bench takes 24 to 27 minutes a corner with the four configurations side by side (the CI run of commit b3bd113), near the 30 minutes that signoff allows a run when its bench sets no `minutes`. A whole-chain transient needs its own allowance, and the chain bench had none.

Fix: the chain bench sets `minutes = 60` in `signoff/wake.toml`, as the turn-on bench does. A run that hangs is still stopped. In the clean-clone CI run of commit 897b3ef, which added it, the bench took 31 min 55 s at tt, 31 min 22 s at ss_cold, 29 min 52 s at ss_hot and 29 min 16 s at ff_hot (from the times of its files), decided 0,1,0 at every corner, and the whole CI run took 36 min 21 s.
