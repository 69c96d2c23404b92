# Charge pump layout

The pump is drawn by `layout/chargepump.tcl`, one Magic script that places the kit's own device generators and draws every wire itself. `make layout` runs it into `build/layout/chargepump.gds`, then takes signoff's extraction of that GDS and joins the fingers of the short-channel transistors (`scripts/merge_fingers.py`, see below). Neither the GDS nor the netlist is committed.

## Floorplan

The cell is six regions, each drawn into its own Magic cell by one procedure, in two columns with a spine of metal3 tracks between them:

| region | column | contents |
|---|---|---|
| `lay_switch` | right, bottom | the core's four driver chains and eight gate switches |
| `lay_trim` | right | the trim inverters and the trim gates of the core and of the replica |
| `lay_array` | right | the up sources and down sinks of the core and the replica, as unit devices |
| `lay_bias` | right, top | the V_BiasP and VBN generators and the off-level followers |
| `lay_opamp` | left, bottom | the replica loop's op-amp, its zero resistor and its 78 x 78 um MIM |
| `lay_caps` | left, top | every bias reservoir: MOS capacitors with the MIMs over them, and the replica's 100 x 100 um MIM on FB |

Each region brings every net it shares to a metal2 stub at its spine edge. Stubs of the right column cross the spine on metal2 and drop onto their track with via2, stubs of the mirrored left column cross on metal4 and drop with via3, so the two sides never meet. The supplies are the two wide tracks at the left side of the spine. A port's track runs on to the nearer edge of the cell, where its label sits, so the pulse inputs come out at the bottom next to the drivers.

The order of the tracks is chosen by what the nets do. `ctl`, the op-amp's high-impedance output, runs between VBP and VBN, whose reservoirs hold them still. The output lies next to `ibp` and the column edge. `cal` runs between two grounded shields, and the pulse inputs and switched gate lines sit at the far side of the spine, away from the bias lines.

## Matching

The up sources are 33 units of pfet 4.75/3.8 (11 for the core, 22 for the replica), in three rows of 13 with a dummy at each end of every row. The unit maps are point-symmetric about the array centre, so each group's centroid is the centre, and the single LSB units of core and replica sit on it. The down sinks are 33 units of nfet 2.2/6.5 in five rows of nine, with dummies at the row ends and one pair beside the centre. Each unit has its own guard ring and all face the same way. The op-amp's input pairs are two-finger devices with a shared tail stripe and a dummy on each side, and its mirror halves sit side by side.

The two bias diodes are drawn in the finger width of the units they feed (VBP's diode as 40 fingers of 4.75, VBN's as 40 fingers of 2.2), and `doc/notes/chargepump-layout-mirror-bins.md` tells why.

## Extraction

signoff's extraction lists every finger as its own transistor, 1,078 in the pump (560 of them are stripes of the MOS reservoirs), where the schematic has 185. The pump bench on that netlist then took 324 CPU-seconds at tt and 125 °C against 43 for the schematic (hand runs of the pump bench on 2026-12-22, extracted and schematic). `scripts/merge_fingers.py` joins the fingers of each short-channel transistor (under 3 um) that share all four nets, up to 400 um a device, which is the widest bin of the kit's models that the schematic uses. The long-channel sources, sinks and mirrors stay unit by unit, as on the die. The joined netlist holds the same capacitors, and signoff's `extracted` key makes every bench simulate it after checking that it matches the schematic.
