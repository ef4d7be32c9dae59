# Input stage header in triode at the slow corners

With one gate node the input inverter needs Vgs plus Vsg at its current, about 1.04 V at ss_cold for 92 uA, so the PMOS mirror header above it sat in triode (-78 mV at ss_cold, -53 mV at ss_hot, `signoff sim signoff/wake.toml headroom --corner ss_cold --out build/signoff/gain_headroom_ss_cold`) and the stage ran at 60% of its 150 uA.

Fix: the PMOS gate is split from the NMOS gate by a 3 pF MIM cap and biased at 0.6 of the NMOS gate through a 600 kohm rppd divider, so the PMOS works as a common-source device with about 0.3 V less across the pair. The divider's 0.8 uA through the feedback resistor lifts the output by about 35 mV. The header now has a margin of 70 mV at ss_cold and 108 mV at ss_hot, and the stage runs at 143 uA at ss_cold. A ratio of 0.5 left the PMOS at the edge of triode at ff_hot.
