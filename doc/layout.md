# Layout

Every block of the chain is drawn by a short KLayout Python script of its own in `layout/`, from IHP's SG13_dev PCells. The scripts share one small module, `layout/rows.py`, with the primitives (boxes, cuts, via stacks, PCells), the rows and channels of the core, and the pieces that the RF stages place by hand (straight wires, a ptap1 ring, a device split into PCells with its drain and source bars, turned resistors). Each script places its own devices and names its own nets. `make layout` runs them all and writes build/layout/CELL.gds and a picture of each block in `doc/`. The RF stages' scripts also write their quasi-static twins (CELL_qs.gds, the same drawing), and `make layout` writes the twins' schematics from the stages' own with every `rfmode=1` set to 0 (see "RF gain chain").

| Block | Script | Size (um) | Area (um²) |
|---|---|---|---|
| input_stage | `layout/input_stage.py` | 111.1 x 115.1 | 12,779 |
| gain_stage (twice) | `layout/gain_stage.py` | 124.3 x 249.7 | 31,027 |
| gain_stage_out | `layout/gain_stage_out.py` | 211.1 x 288.6 | 60,922 |
| core | `layout/core.py` | 287.1 x 398.5 | 114,420 |
| bias_tree | `layout/bias_tree.py` | 194.6 x 116.8 | 22,727 |

## Floorplan

The blocks stand in signal order along one edge: RFIN, input_stage, gain_stage, gain_stage, gain_stage_out and core, 10 um apart, each block's RF input at the height of the previous block's output, and bias_tree above the gain stages. `make floorplan` (`layout/floorplan.py`) places the drawn blocks so, writes build/layout/floorplan.gds and the picture below, and prints the route length of every net between blocks from the blocks' pin labels (the span of its pins in x plus in y). The nets between blocks are not drawn. The chain level (`spice/chain.spice`) gives each of them an estimated load of 0.1 fF per um of that length, with the lengths in its comments:

| Nets | Route (um) | Load (fF) |
|---|---|---|
| rf1, rf2, rf3 (pin to pin) | 12 each | 1.2 each |
| rf4 (to the core's rf pin, on its spine) | 55 | 5.5 |
| gin (the input stage's loop join) | 1.3 | 0.1 |
| en, enb, dis (drivers under the middle of the row) | 758, 755, 695 | 76, 75, 69 |
| smp (driver under the core) | 85 | 8.5 |
| vbp, vbgain, vbn, vbdet | 770, 802, 826, 833 | 77, 80, 83, 83 |
| vcas, vpark, vhold, vhold1 | 908, 874, 897, 666 | 91, 87, 90, 67 |

The bias lines and the switch drives run in channels of their own with a vss track between them. What still couples is taken as 0.005 fF per um of parallel run, so vbdet and vbn carry 2.1 fF and vbgain 1.3 fF to each of en, enb and dis (415, 414 and 269 um of parallel run). The AC benches wire the stages themselves and take the RF nets' loads from `benches/chain_wires.inc`, which a unit test holds equal to the chain level's.

![floorplan](floorplan.png)

## RF stages

The RF rules of the stages are the same in all three cells. Each stage sits in its own ptap1 ring, a local RF return. The wide devices are split into several PCells side by side with their drains toward their loads (the inverter's PMOS into three and its NMOS and footer into two each, gain_stage's M1 into two, gain_stage_out's M1 into four and its M2 into two). The RF nets are short and run on the MIM plates, Metal5 and TopMetal1, and the switch and bias lines come up from pins on the bottom edge, away from the RF band. The RF input pin is on the left edge and the output pin on the right edge.

Each MIM's Metal5 bottom plate is on the side where its parasitic to the substrate costs least, and each cell's comments name the plates:

| MIM | Top plate | Bottom plate | Why |
|---|---|---|---|
| input DC block (XCI) | gate | in | On RFIN the plate only adds to the shunt that sets the match. On gate it would load the Miller node. |
| input split cap (XCG) | gate | pgate | Behind 3 pF on the PMOS gate, where it costs little. |
| gain stages' input coupling (XCI) | in | gate1 | Through 0.7 to 1.5 pF either plate loads the same section node. |
| gain stages' interstage coupling (XCC) | drain1 | gate2 | As XCI. |
| output coupling (XCX) | drain2 | out | On out its 50 fF reaches drain2 through 7.8 pF at about 0.8 of its value. |
| bypass and filter MIMs | their line | vss or vdd | AC grounds. |

The kit allows at most 5625 um² in one MIM (rule MIM.g), so the 80 um bypass capacitors of the gain stages are split into two or four parallel MIMs of the same area, in the schematics too.

| input_stage | gain_stage | gain_stage_out |
|---|---|---|
| ![input stage](input_stage_layout.png) | ![gain stage](gain_stage_layout.png) | ![output gain stage](gain_stage_out_layout.png) |

The input stage's loop is closed outside the cell. Its pins gate and fb stand 0.24 um apart on the top edge, and every level above joins them, so that the stability bench can open the drawn stage's loop between them (see "RF gain chain").

### Node capacitance and gain

The extracted capacitance of each RF node (every Cw on the net in build/extracted/CELL.spice, coupling to every other net included) beside the schematic's device and plate estimates, in fF:

| Node | Extracted | Schematic estimate | Parts of the drawing |
|---|---|---|---|
| input in | 32.2 | shunt about 350, plate 4.9 | 24 fF to vdd (the shunt's rails) |
| input gate | 19.5 | XMN gate 46 | both MIM top plates, 11 fF |
| input pgate | 31.1 | XMP gate 69, plate 19.4 | the split cap's plate, 18 fF |
| input out | 17.2 | drain junctions 18.3 | strips inside the fingered devices to rail and nsource |
| gain_stage gate1 | 10.4 | plate 5.9 | the plate, 6.4 |
| gain_stage drain1 | 12.8 | none | the interstage MIM's top plate, 6.8 |
| gain_stage gate2 | 26.5 | plate 19.4 | the plate, 19.7 |
| gain_stage out | 7.4 | none | the 34 um Metal5 run to the right edge, M2's strips |
| gain_stage_out gate1 | 17.5 | plate 10.3 | the plate, 9.5 |
| gain_stage_out drain1 | 19.3 | none | the interstage MIM's top plate, 8.9 |
| gain_stage_out gate2 | 42.5 | plate 32.3 | the plate, 33.0 |
| gain_stage_out drain2 | 30.0 | none | M2's strips to mid, the output MIM's top plate (10.7) |
| gain_stage_out out | 56.0 | plate 44.9 | the plate, 46.3 |

Magic gives each MIM's top plate about 3 aF/um² to the substrate although the plate sits over its own bottom plate, and that is most of what the drawing adds on in, drain1 and drain2. Beyond the plates the wiring is small.

Each section's gain at 902 MHz, in dB: the schematic and the pre-layout chain of the budget ("RF gain chain", both with the extracted core, from `make prelayout`), and the whole chain extracted (`signoff sim signoff/wake.toml rfgain stability gain_models --corner tt,ss_hot,ss_cold,ff_hot -j 6 --out build/signoff/x_rf`):

| Corner | input | stage 1 lower | stage 1 upper | stage 2 lower | stage 2 upper | out lower | out upper | gain_min_db |
|---|---|---|---|---|---|---|---|---|
| tt | 11.8, 11.1, 11.83 | 2.3, 1.6, 2.25 | 9.0, 8.6, 9.00 | 2.4, 1.9, 2.37 | 7.1, 6.4, 7.10 | 3.1, 2.8, 3.27 | 3.9, 3.2, 3.37 | 53.53, 49.66, 53.72 |
| ss_hot | 12.1, 11.3, 11.99 | 2.4, 1.6, 2.28 | 9.1, 8.6, 9.01 | 2.5, 1.9, 2.43 | 7.1, 6.3, 7.03 | 3.2, 2.8, 3.28 | 3.9, 3.2, 3.36 | 53.83, 49.63, 53.72 |
| ss_cold | 12.6, 11.9, 12.59 | 2.8, 2.1, 2.81 | 10.1, 9.7, 10.08 | 3.1, 2.5, 3.00 | 8.0, 7.1, 7.90 | 3.7, 3.3, 3.87 | 5.0, 4.2, 4.42 | 58.58, 54.37, 58.72 |
| ff_hot | 10.7, 10.0, 10.76 | 1.3, 0.8, 1.25 | 8.1, 7.8, 8.11 | 1.4, 0.9, 1.32 | 6.4, 5.7, 6.40 | 2.1, 1.8, 2.24 | 2.8, 2.2, 2.29 | 47.45, 43.93, 47.54 |

Every section keeps more gain than its pre-layout budget, and the extracted chain gives about the schematic's gain. Counted as loss against the schematic, with the input stage as a schematic and the core's schematic behind (`signoff sim signoff/rf.toml rfgain` with and without `--schematic`, the gain stages' own runs), two sections lose a little more than the budget set for them. "Stage 1 upper" loses 0.41 / 0.46 / 0.48 / 0.39 dB against a budget of 0.4 / 0.5 / 0.4 / 0.3 dB at tt / ss_hot / ss_cold / ff_hot: its output runs 34 um on Metal5 to the cell's right edge (about 3 fF), a length set by the two 56.6 um bypass columns, and M2's PCell metal adds 2.7 fF to mid. Moving the right-edge lines under the right column shortened the run by 7 um (0.45 fF), and a shorter one would need the bypass MIMs reshaped. "Out upper" loses 0.78 / 0.82 / 0.84 / 0.74 dB against 0.7 / 0.7 / 0.8 / 0.6 dB, on drain2: M2's strips to mid (about 5 fF) and the 10.9 fF that Magic gives the output MIM's top plate, neither of which the drawing can remove. Both overruns are under 0.15 dB, and the whole chain keeps its margin, so the circuit was not changed for them. The wiring costs about 0.95 dB in the input stage and 2.0 to 2.3 dB in the two gain-stage cells, mostly on "out upper" (drain2 and the output plate) and on the upper sections' outputs. That is paid back because signoff simulates every drawn RF transistor finger by finger, with less gate resistance than the schematic's multi-finger devices. With the wiring removed from copies of the tt deck, the extracted input stage gave 1.1 dB more than its schematic.

## Mirror tree

The tree's legs are drawn with the matching that each needs. The unit NMOS (4u/2u) stand in one array of 16 units, symmetric about the diode XMN0, with the half-current stacks on both sides of it and the long stacks spread over the whole array, and a dummy at each end. The four 4u/3u units of the hold sink sit around their diode. The PMOS copies on vbpc sit around their diode XMP1, with the vbp stack at both ends and dummies. The gain leg's finger XMN6 (1u/0.13u) is the middle finger of a three-finger PCell at the stages' poly pitch, its outer fingers tied as dummies, so that its edges see what a finger inside the stages' M1 sees, and its self-cascode is beside it. The VBDET twin XMN3 is drawn in the detector pair's 15 um fingers, side by side. All ten MIMs sit over the rows, and the eight lines have their pins on the top edge, toward the stages and the core.

![mirror tree](bias_tree_layout.png)

The twin's 15 um fingers give it about 17 mV more gate voltage at 1 uA than the schematic's 30 um finger, so VBDET sits 15 to 18 mV above the schematic tree's (0.392 V against 0.374 V at tt). The drawn detector pair has the same 15 um fingers, so the twin tracks it again, and the pair's source keeps the tail's headroom that the schematic tree gave it. The sleep current of the extracted tree is about 25 nA above the schematic's at every corner (3.897 / 3.840 / 3.697 / 4.464 uA at tt / ss_hot / ss_cold / ff_hot, `signoff sim signoff/tree.toml sleep`, with the other blocks schematics).

## Core

The detector, the replica, the preamp and the StrongARM latch are drawn as one cell, `core`, by `layout/core.py`. The script places IHP's SG13_dev PCells (nmos, pmos, rppd, cmim, ptap1, ntap1) and draws the wiring itself as straight segments. It writes build/layout/core.gds and doc/core_layout.png.

![core layout](core_layout.png)

The devices stand in rows, with the latch at the bottom, then the preamp, the detector pairs, the diode loads, the resistors and three rows of MIM capacitors on top. Each MOS row has a substrate or well tap along its bottom edge. Between two rows is a channel of horizontal Metal3 tracks. Every gate is strapped in poly below its device and contacted there, and every source and drain strip is brought up above its device, so each pin drops on Metal2 to its net's track in the channel below or above. A net that has tracks in more than one channel is joined on a vertical Metal4 spine at the left edge. Every port has a spine and is labelled on it.

The matched devices are split into equal units:

| Array | Devices | Unit | Pattern |
|---|---|---|---|
| detector pairs | RF and DC transistors of the detector and of the replica | 15u/5u and 18u/8u | common centroid over two rows (A B C D / D C B A) |
| diode loads | the four PMOS loads | 8u/12.5u | common centroid over two rows |
| preamp inputs | the four inputs | 10u/10u, 2 fingers | common centroid over two rows, four units each |
| latch inputs | the StrongARM pair | 8u/2u | interdigitated, A B B A A B B A |

Each array row ends in a dummy of the same size as its outer unit, with every terminal on the rail, so LVS drops it. The cascodes, tails, switches, discharge devices and MOS-C low-pass capacitors of a block sit in the same row as its array, which keeps their nets short. Sizes are constants at the top of the script, and each block is a dictionary of devices in the schematic's terms, so a new switch or capacitor is one entry there and one name in a row.

### Routing of differential nets

Each channel gives the two halves of a differential net neighbouring tracks (outp and outn of the latch, its x and y nodes, the buffers' outputs, q and qb, the preamp's and the detector's outputs), and the strobe takes the last track of its channel. Whatever runs beside one half then runs beside the other. With tracks in plain order of appearance, the strobe ran beside the latch's outp for longer than beside outn, and the extracted core tripped 0.75 mV away from its schematic ("Latch wiring added 0.75 mV of offset" in doc/failures).

### Extraction

The extracted netlist comes from Magic through signoff (`signoff extract signoff/core.toml core` writes build/extracted/core.spice). Every transistor comes out as `sg13_lv_nmos` or `sg13_lv_pmos` with its drawn junction areas. In the netlist that signoff simulates, the two units of each RF transistor (detector and replica) carry `rfmode=1`, as the schematic's RF transistor does, so the extracted core runs the RF model there (for example `build/signoff/coord_window_tt/spec/window/tt/cells.spice`).

Wiring is capacitance only. The largest loads it adds, counting coupling to every other net, are about 0.31 to 0.33 pF on each detector and replica output, 0.2 pF on each preamp output, 0.11 pF on the latch's integration nodes and 0.09 to 0.10 pF on the RF and replica gates. The long Metal3 tracks to the spines make most of it.

### Results

LVS compares the layout with `spice/core.spice` and its three block files. The schematic has no estimated wire loads any more, because the drawn core replaces them.

| Check | Result | Command |
|---|---|---|
| DRC | no violation in the kit's deck (density and antenna rules not run) | `signoff run signoff/core.toml` in the CI run of commit e60c19c (`.ci/run` on a clean clone with an empty HOME and CI=true, 2026-12-21) |
| LVS | match | same |
| area | 114,420 um² | same, figure `core.area_um2` |
| planted fault: the replica gate's Via2 drops left out | caught by LVS | same, `[[fault]]` of signoff/core.toml |

A DRC run takes about 9 s and the match and extraction about 2 s each. About half of the area is the three capacitor rows and the spine field at the left, so the capacitors are the first thing to move over the transistor rows.
