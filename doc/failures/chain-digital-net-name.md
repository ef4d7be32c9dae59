# Chain bench lost DOUT to a digital net of the same name

The first whole-chain run decoded 0, 0, 0 although the core had latched a 1 in the middle window. The adc_bridge that feeds DOUT into d_cosim had a digital output net named `dout`, which is also the name of the chain's analog DOUT net. ngspice took no exception to it, but the analog net no longer reached the bridge, and the sequencer read an unknown level (0.6 V on bit_out in a short test with a stand-in source).

Fix: every digital net in the chain bench carries a `_logic` suffix. The same test then captured 0 and 1 as driven, and the chain decoded 0, 1, 0 at every corner.
