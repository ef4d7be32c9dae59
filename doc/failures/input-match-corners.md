# The MIM shunt could not centre the match over the corners

With the re-sized gain stages, no pair of DC-block and shunt MIMs gave better than -9.6 dB of return loss over the four locked corners and the four crossings (a sweep of the block from 17 to 26 um square and the shunt from 14 to 16 um square on the rfgain decks of `make prelayout`, scratch, not kept). About three quarters of the capacitance at RFIN was MIM, and its 10% area corner swung the chip's reactance from about -269 ohm (slow passives) to -318 ohm (fast ones), while -10 dB allows only about 35 ohm either way.

Two other ways fell short. A resistor that lowers the match's Q (0.5 to 3 kohm at the gate, or 2 to 5 kohm at RFIN) reached -8.6 to -10.1 dB at a cost of 0.8 to 4.2 dB at ff_hot, because the bandwidth is set by the coil and the capacitance spread, not by the resistance. A lower feedback resistor (26, 11.4 or 3.0 kohm) reached -10.0 to -10.3 dB at a cost of 0.1 to 4.8 dB. A single 90-finger PMOS as the shunt had a Q of only 23, because the kit's RF model gives every PMOS instance a fixed 22 ohm gate resistance.

Fix: the shunt is a PMOS inversion capacitor to vdd, nine devices of ten 2 um fingers (a Q of about 170), whose capacitance follows the oxide corner (-4% to +2.5%) instead of the MIM's area corner. The worst return loss is -14.4 dB at the locked corners and -12.9 dB at the crossings (`--out build/signoff/f_rf` and `build/signoff/prelayout_crossings`). The shunt follows the stages' `rf` parameter, so the chain-level transients take it quasi-static with the rest of the stages. On the RF model it stopped the start-up transient at ff_hot under gear.
