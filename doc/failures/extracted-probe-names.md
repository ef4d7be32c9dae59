# Startup bench lost its core probes on the extracted core

Once the chain configuration simulated the drawn core, the startup bench stopped with "no such vector source_detector". signoff renames probes of the form `xcore.xdet.gate` into the extracted netlist's flat names when the core is instantiated in the deck itself, but the startup bench reaches the core through the chain (`xip.xcore.xdet.gate`), and those names were left as they were.

Fix: the startup bench names the three inner nets of the core in their extracted form (`xip.xcore.xdet_gate`, `xip.xcore.xdet_source`, `xip.xcore.xrep_source`). The headroom bench reads device operating points, which the extracted netlist renumbers, so `make headroom` runs it on the schematic core.
