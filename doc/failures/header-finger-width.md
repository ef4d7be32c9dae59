# Header current fell with finger width

A 600 um PMOS header with 25 um fingers carried only about 30% of the current of 150 unit devices (w=4u l=1u) at the same vbp. The kit's PMOS current density depends strongly on the finger width in weak inversion.

Fix: every header is drawn as ng copies of the unit's 4 um finger (for example w=600u ng=150), so it matches the tree's diode.
