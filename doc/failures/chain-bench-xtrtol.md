# Chain bench crawled at 30 ps steps

After the gain stages were rebuilt, the chain bench hit signoff's 30 minute limit at tt, and 0.3 us of its sleep took more than 2 minutes. The same chain without the d_cosim sequencer ran that time in 78 points. Any XSPICE 'A' device makes ngspice drop the truncation error tolerance trtol from 7 to 1, and with the rebuilt stages' held nodes that kept the step near 30 ps (a scratch copy of the chain deck with only a d_pullup added was as slow).

Fix: the chain bench sets `.option xtrtol=7`, ngspice's own default for analog devices, and the run at tt took 10 minutes of CPU and decoded 0, 1, 0 (`signoff sim signoff/wake.toml chain --corner tt --out build/signoff/coord_chain_tt`).
