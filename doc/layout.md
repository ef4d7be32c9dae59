# Core layout

The detector, the replica, the preamp and the StrongARM latch are drawn as one cell, `core`, by `layout/core.py`. The script places IHP's SG13_dev PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and draws the wiring itself as straight segments. `make layout` runs it and writes build/layout/core.gds and the picture below, doc/core_layout.png.

![core layout](core_layout.png)

## Floorplan

The devices stand in rows, with the latch at the bottom, then the preamp, the detector pairs, the diode loads, the resistors and three rows of MIM capacitors on top. Each MOS row has a substrate or well tap along its bottom edge. Between two rows is a channel of horizontal Metal3 tracks. Every gate is strapped in poly below its device and contacted there, and every source and drain strip is brought up above its device, so each pin drops on Metal2 to its net's track in the channel below or above. A net that has tracks in more than one channel is joined on a vertical Metal4 spine at the left edge. Every port has a spine and is labelled on it.

The matched devices are split into equal units:

| Array | Devices | Unit | Pattern |
|---|---|---|---|
| detector pairs | RF and DC transistors of the detector and of the replica | 15u/5u and 18u/8u | common centroid over two rows (A B C D / D C B A) |
| diode loads | the four PMOS loads | 8u/12.5u | common centroid over two rows |
| preamp inputs | the four inputs | 10u/10u, 2 fingers | common centroid over two rows, four units each |
| latch inputs | the StrongARM pair | 8u/2u | interdigitated, A B B A A B B A |

Each array row ends in a dummy of the same size as its outer unit, with every terminal on the rail, so LVS drops it. The cascodes, tails, switches, discharge devices and MOS-C low-pass capacitors of a block sit in the same row as its array, which keeps their nets short. Sizes are constants at the top of the script, and each block is a dictionary of devices in the schematic's terms, so a new switch or capacitor is one entry there and one name in a row.

## Routing of differential nets

Each channel gives the two halves of a differential net neighbouring tracks (outp and outn of the latch, its x and y nodes, the buffers' outputs, q and qb, the preamp's and the detector's outputs), and the strobe takes the last track of its channel. Whatever runs beside one half then runs beside the other. With tracks in plain order of appearance, the strobe ran beside the latch's outp for longer than beside outn, and the extracted core tripped 0.75 mV away from its schematic ("Latch wiring added 0.75 mV of offset" in doc/failures).

## Extraction

The extracted netlist comes from Magic through signoff (`signoff extract signoff/core.toml core` writes build/extracted/core.spice). Every transistor comes out as `sg13_lv_nmos` or `sg13_lv_pmos` with its drawn junction areas. In the netlist that signoff simulates, the two units of each RF transistor (detector and replica) carry `rfmode=1`, as the schematic's RF transistor does, so the extracted core runs the RF model there (for example `build/signoff/coord_window_tt/spec/window/tt/cells.spice`).

Wiring is capacitance only. The largest loads it adds, counting coupling to every other net, are about 0.31 to 0.33 pF on each detector and replica output, 0.2 pF on each preamp output, 0.11 pF on the latch's integration nodes and 0.09 to 0.10 pF on the RF and replica gates. The long Metal3 tracks to the spines make most of it.

## Results

LVS compares the layout with `spice/core.spice` and its three block files. The schematic has no estimated wire loads any more, because the drawn core replaces them.

| Check | Result | Command |
|---|---|---|
| DRC | no violation in the kit's deck (density and antenna rules not run) | `signoff run signoff/core.toml` in the CI run of commit e60c19c (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21) |
| LVS | match | same |
| area | 114,420 um² | same, figure `core.area_um2` |
| planted fault: the replica gate's Via2 drops left out | caught by LVS | same, `[[fault]]` of signoff/core.toml |

A DRC run takes about 9 s and the match and extraction about 2 s each. About half of the area is the three capacitor rows and the spine field at the left, so the capacitors are the first thing to move over the transistor rows.
