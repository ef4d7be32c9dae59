# StrongARM decided wrongly by up to 20 mV

The first StrongARM (8u/0.13u tail, 8u/1u cross-coupled pairs, the NAND latch on its outputs) decided wrongly for inputs of up to 20 mV in the core. Three effects were found:

- The 1 pF input gates dumped their channel charge onto the preamp's bare outputs at the strobe. The 280 mV kick drove the preamp's inputs out of saturation and shorted its outputs together.
- The same charge, taken from the small drain nodes of the input pair, lifted them to about 1.9 V, clamped by the junctions.
- The NAND latch loaded the two outputs unequally depending on its state, which showed as a history-dependent offset of several mV.

Fix: 2 pF hold capacitors on the preamp outputs, 0.6 pF integration capacitors on the pair's drain nodes, and two inverters on each side between the StrongARM and the NAND latch. The latch alone then resolves 0.3 mV at input common modes of 0.55 and 0.78 V (tt and ss_cold).
