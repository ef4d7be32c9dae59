# Narrow fingers cost the gain stages 16 dB under the RF model

The first cut of the current-reused stages set each stage's current by finger count against a single 0.15 um finger in the tree leg, so the mirror devices had 96 and 280 fingers. With `rfmode=1` on every carrier device the chain gave 39.9 dB at tt and 37.9 dB at ss_cold. The same netlist with the quasi-static model gave 63 dB at tt.

The kit's RF model adds 0.48 um to the width of every finger in its charge model (`dwq = -1e-8 + rfmode*4.8062e-7` in `sg13g2_moslv_parm.lib`). A 96-finger device of 14.4 um therefore loads the previous stage like a 60 um device, and the 280-finger output stage input pulled stage 2's upper section below 0 dB.

Fix so far: larger input coupling caps (1.5 and 3 pF) and a larger mid bypass, which brought the chain to 43.4 dB at ss_hot and about 46 to 47 dB elsewhere (`signoff sim signoff/wake.toml rfgain --corner tt,ss_hot,ss_cold,ff_hot -j 2 --out build/signoff/gain_rfgain`). The finger count itself is not fixed. Fewer, wider fingers need more current per tree-leg finger, and the leg's 1 uA is bounded by the sleep current.
