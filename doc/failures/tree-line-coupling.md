# vbp coupled 15.5 fF into vbpc in the drawn tree

The first drawing of the tree put the tracks of vbp (the input stage's header line) and vbpc (the copies' line) side by side in the channels, and the extracted tree had 15.5 fF between them. The schematic keeps the two lines apart because the header's gate-rise kick on vbp took a shared line 17 mV low for about 1 us, and the coupling handed part of that kick to every copy.

Cause: the channel order of `assemble` follows the pins' order of appearance, which put the two lines next to each other.

Fix: vbp takes the last track of its channel (`last="vbp"`), which leaves 1.5 fF between the two (`build/extracted/bias_tree.spice`).
