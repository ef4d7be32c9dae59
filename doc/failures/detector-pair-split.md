# Detector pair split the tail unevenly

With the planned sizes, an RF transistor of w=30u l=5u and a DC transistor of w=42u l=7u (equal w/l), the tail split 0.90 and 1.32 uA at tt, because the threshold falls with channel length in this kit. The differential output then started far from balance and ate into the preamp's input range.

Fix: the DC transistor is w=36u l=8u (288 um2, w/l 4.5), which splits the 2 uA tail about evenly at tt.
