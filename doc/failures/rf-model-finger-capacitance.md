# Narrow fingers cost the gain stages 16 dB under the RF model

The first cut of the current-reused stages set each stage's current by finger count against a single 0.15 um finger in the tree leg, so the mirror devices had 96 and 280 fingers. With `rfmode=1` on every carrier device the chain gave 39.9 dB at tt and 37.9 dB at ss_cold. The same netlist with the quasi-static model gave 63 dB at tt.

The kit's RF model adds 0.48 um to the width of every finger in its charge model (`dwq = -1e-8 + rfmode*4.8062e-7` in `sg13g2_moslv_parm.lib`). A 96-finger device of 14.4 um therefore loads the previous stage like a 60 um device, and the 280-finger output stage input pulled stage 2's upper section below 0 dB.

First fix: larger input coupling caps (1.5 and 3 pF) and a larger mid bypass, which brought the chain to 43.4 dB at ss_hot and about 46 to 47 dB elsewhere. Fewer, wider fingers at the same density needed more current in the tree's leg, which the sleep current bounded.

Fix: the mirror devices are built from 2 um fingers (five in `gain_stage`, fourteen in `gain_stage_out`), and they copy a leg of one 1 um finger at 1 uA by width rather than by density. The leg sits on 200 kohm and each mirror device on a resistor that drops the rest of its 0.2 V above the mirror's higher gate voltage, so the leg's 1 uA sets stages of 100 and 300 uA. The chain now gives 53.5, 53.8, 58.6 and 47.5 dB at tt, ss_hot, ss_cold and ff_hot with the RF model (`--out build/signoff/f_rf`), and the quasi-static model gives only about 1.2 dB more.
