# First drawings of the RF stages and the tree failed DRC and LVS

The first checks of the new layout scripts (`signoff run signoff/rf.toml --only drc,lvs,pex` and the same on `signoff/tree.toml`) failed in these places:

| Block | Check | Cause | Fix |
|---|---|---|---|
| gain stages | DRC MIM.g | An 80 um square MIM is over the kit's largest MIM, 5625 um². | Each 80 um bypass capacitor is two or four parallel MIMs of the same total area, in the schematic too. |
| gain_stage | extraction | Magic ran for 20 minutes in its netlist step. Metal1 stubs meant to tie the footer's sources to the ring ended 0.05 um short of the footer's diffusion, at its drain strips. | The stubs land on the source strips and end 0.1 um short. |
| gain_stage_out | LVS | A Metal5 bridge for the rail MIMs' bottom plates shorted rail to vss, and the clamp MIM's bottom plate reached vss only through the substrate. | Both were redrawn. |
| input_stage | DRC LU.a | The header's 42 um rows had a well tap only at their left end. | An n-tap strip runs above every header row. |
| input_stage | DRC M2.d | Lone via landings had Metal2 pads under the minimum area. | Landings use 0.39 um pads or whole via stacks. |
| input_stage | LVS | The drawing had the DC block's bottom plate on RFIN while the schematic had it on the gate node. | The schematic's plates were swapped (`XCI gate in`), which is where the plate costs least. |
| bias_tree | DRC M5.b, LVS | A strap from a MIM's top-plate tab to its spine stopped short of the TopVia1, so the reference capacitor's top plate was open. | Every strap spans from the lesser to the greater of the two x positions. |

None of these moved a figure once mended.
