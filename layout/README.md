# Layouts of the integrators

integ_lossless and integ_lossy are drawn by a Magic Tcl script each, integ_lossless.tcl and integ_lossy.tcl, with the procedures of common.tcl. Every device comes from the kit's own generators (sg13g2::sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim and the tie ring sg13g2::guard_ring). The sizes are read from the schematic netlist build/xschem/CELL.spice, so a new W, L, finger count, resistor length or MIM size needs no edit here. The scripts only say which devices form a group and which groups share a row.

```
make layout        # build/layout/integ_lossless.gds, build/layout/integ_lossy.gds
make layout-plot   # doc/integ_lossless_layout.png, doc/integ_lossy_layout.png
```

`make layout` runs Magic inside build/layout and then layout/extblock.py in KLayout, which adds the EXTBlock layer (111/0) that Magic leaves out of the rppd. The log of each run is build/layout/CELL.log, and its line `LAYOUT` gives the size of the cell.

## Floorplan

A cell is a stack of rows with the MIM capacitors on top. Each row is a cell of its own and holds groups of devices side by side, each group inside its own tie ring (P+ to VSS for NMOS and resistors, N+ in an NWell to VDD for PMOS), so every N+ area lies within a few um of a substrate tie (LU.b asks for 20 um). A row is centred on the differential axis, on a named group where the script gives one.

| Procedure | Devices | Arrangement |
|---|---|---|
| `centroid A B` | input pairs (M1, M2; M9, M10; M13, M14; MD1, MD2) | separate units of two fingers (source, drain, source), mirrored halves ABAB...BABA, a dummy unit on the supply at each end |
| `interdigit A B` | tails, bleeders, load pairs, MS1 and MS2 | one diffusion with a common source, units of two fingers around their drain in the same order, dummy fingers at both ends with every terminal on the source |
| `resistors {A B} {OUTER ...}` | RGA, RGB with R1; R4A, R4B with R2 and R3 | straight rppd bars in series, the pair interleaved, each outer resistor split in halves on both sides so that its ends lie symmetric |
| `capacitor C ?mirror?` | C1A, C1B, CG; C2A, C2B | one MIM each, the halves of a pair mirrored about the axis |
| `chain {A B ...}` | switches, bias, steering, cm_loop | separate devices in one ring, in the order given |
| `single A` | replica MR | the kit's own fingers |

An odd finger count still works: the centroid pair then puts its odd pair of units in the middle (its centroids are one unit apart), and an interdigitated pair puts its odd fingers at the ends without dummies. A device of the schematic that no group names lands in a spare row at the bottom, with a warning in the log, and LVS still matches; it should then be given a group.

## Wiring

Below each row runs a channel of Metal3 tracks for the source and drain contacts and the tie rings, and above it one for the gates and the tops of the resistor bars. Each net has one track in a channel, and every pin reaches it on a vertical Metal2 stub. Nets that need more than one channel, and the capacitor plates, join on vertical Metal4 columns on a 0.6 um grid, which the script picks free of each other. The two nets of a pair (V2A and V2B, S1A and S1B) get columns mirrored about the axis. Metal5 and TopMetal1 are used only by the MIMs: the bottom plate meets its column through Via4, and the top plate through a TopMetal1 tab past the bottom plate onto a Metal5 island.

| Layer | Use | Width, pitch |
|---|---|---|
| Metal1 | device contacts, tie rings, resistor straps | the kit's |
| Metal2 | stubs from pins to tracks | 0.2 um |
| Metal3 | channel tracks | 0.3 um, 0.6 um |
| Metal4 | columns between channels | 0.3 um, 0.6 um |
| Metal5, TopMetal1 | MIM plates, top-plate tabs | |

Ports are labelled on their Metal4 column or Metal3 track in the top cell, and so are the probed nets T3, T4 (integ_lossless) and T11, T12, T15, T16 (integ_lossy).

## Limits of the scripts

- One MIM may hold at most 5625 um2 (MIM.g). A larger one, such as a half of C1 or C2 above 75 um on a side, is cut along its length into pieces of equal size with abutting bottom plates and joined top plates, and LVS adds up their areas. The kit's Magic generator stops at 30 um by default, which is no rule of the kit, so the script passes its own maximum.
- The two devices of a pair must have the same size, and an interdigitated pair a common source.
- The bars of an interleaved resistor pair must come out at the same length; each resistor is cut into an even number of bars near 24 um.

## Results

| Cell | Size | DRC | LVS | Wiring capacitance |
|---|---|---|---|---|
| integ_lossless | 175.1 x 197.1 um (34,507 um2) | clean | match | 985 fF |
| integ_lossy | 175.1 x 241.2 um (42,228 um2) | clean | match | 1642 fF |

The figures are from `signoff run` with `--only drc,lvs,pex` on a configuration of kind analog that lists both cells with these layouts, capacitance only. The output nodes carry about 200 fF each in integ_lossless (V2A, V2B) and 320 fF in integ_lossy (V1A, V1B), of which 80 to 115 fF goes to the substrate, mostly from the bottom plate of the MIM on that node.
