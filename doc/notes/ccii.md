# Conveyor (vic_ccii)

The conveyor is the CCII- of the macro. A PMOS pair compares Y with XS, a gain stage drives the NMOS follower whose source is XF, and the follower's drain current is copied to Z and to IOFS through degenerated PMOS copies. The schematic is cells/vic_ccii.spice. layout/vic_ccii.py draws the cell from the kit's PCells (library SG13_dev) together with its wiring, and writes build/gds/vic_ccii.gds through `make build/gds/vic_ccii.gds`.

The cell is 104.00 µm by 80.60 µm (8382.4 µm²), with its origin at the lower left corner. VSS runs along the bottom and VDD along the top as Metal2 rails 2.6 µm wide across the whole width.

## Ports

Every signal port is a Metal2 box of 1.04 µm by 1.04 µm at the outline, with its label on Metal2 pin (10/25). Only the port's own net reaches the pin's area, so the core can land on it from Metal3.

| Pin | Centre (µm) | Function |
|---|---|---|
| Y | 0.52, 49.92 | input, gate of xm1 |
| XS | 0.52, 53.56 | sense input, gate of xm2 |
| XF | 0.52, 31.20 | follower source and pull-down drain |
| Z | 103.48, 44.20 | Iref less the follower current |
| IOFS | 103.48, 38.48 | copy of the follower current to the output |
| PDB | 103.48, 58.24 | power-down, low active |
| IB | 103.48, 16.64 | 4 µA bias input |
| PD | 103.48, 12.48 | power-down, high active |
| VSS | rail, y 0 to 2.6 | ground and substrate |
| VDD | rail, y 78.0 to 80.6 | supply and n-well |

XF and XS are one net (x) in the macro but two nets and two pins in this cell. The core joins them, so a swapped or open wire between the cells fails LVS.

## Floorplan

From the bottom, the cell holds the VSS rail, the Miller capacitor xcc at the left with the nulling resistors xrc1 and xrc2 and two NMOS rows beside it, one n-well with two PMOS rows, the three degeneration resistors, and the VDD rail.

- The input pair is one diffusion of 18 fingers, each 12 µm by 2 µm. A dummy finger stands at each end, and between them the two-finger units of xm1 (A) and xm2 (B) follow the order A B B A A B B A, so both devices share one centroid and a linear gradient along the row cancels. The sources share columns on ts, and the dummies have gate, source and drain on ts. The drains reach two Metal2 lines of equal length below the pair, and the gates two lines above it.
- xm5, xm3 and xm4 are single-finger islands of 8 µm by 4 µm at one pitch and in one orientation, in that order, between two dummy islands on VSS. xm5 sits nearest the follower and the top plate of xcc.
- xmpd, xmpc and xmpo are split into single-finger islands of 5 µm by 2 µm in the common-centroid order A B C C B A (A the diode xmpd, B the copy to Z, C the copy to IOFS), all in one orientation, with a dummy island on VDD at each end. One poly bar gates all six from nd. Their resistors xrdd, xrdc and xrdo lie side by side at a 1.56 µm pitch between two dummies with both heads on VDD, all 98 µm long with no bend. The three have their source heads at the left end, next to the copies, and their VDD heads at the right end.
- xcc is a cap_cmim of 25 µm by 25 µm, the size in the schematic. Both plates reach Metal2 through a Via2 to Via4 stack on the right of the capacitor, the top plate through a TopMetal1 tab and a Metal5 island. No wire runs under the capacitor.
- The other devices (the bias and mirror PMOS, the cascodes, the pull-down group xmx2 to xmx7, Iref, the Z mirror and the power-down switches) are single PCells in rows, with no matching arrangement.
- The floor on o2 (xmlc, xmls and xmlr) stands at the right end of the follower row, past the loads, with xmlp at the right end of the first PMOS row. o2 continues to the clamp along its track in channel D, the clamp's drain takes VDD from the lower well tie on Metal2, and fl climbs on Metal2 between the nxa and IOFS drops to xmlp.
- Substrate ties are 1 µm ptap1 strips under the VSS rail, below the NMOS bias row and above the follower row. `python3 -m artivo.rules build/gds/vic_ccii.gds` reports the farthest N+ area 9.9 µm from a tie (LU.b) and no wide-metal spacing violation. The n-well has an ntap1 strip 1 µm wide along its bottom and its top edge, and reaches 0.78 µm beyond each, because NW.e1 asks 0.62 µm around a tie under thick oxide. One ThickGateOx rectangle covers the n-well and one covers the NMOS rows.

Two facts of LVS shaped the arrays. A MOS dummy is dropped only when its gate, source and drain are one net, so every dummy here has all three on one net. LVS compares the total w and l of parallel devices but not ng, so a device split into islands matches its schematic line.

## Wiring

The wiring is drawn net by net in the script, as straight Metal1 and Metal2 runs on the 0.52 µm grid whose coordinates follow from the device straps, the pins and a fixed track for each net in each channel. Signal wires are 0.2 µm wide with Via1 landings of 0.29 µm, and the supply spines are 0.6 µm wide.

- Horizontal tracks are Metal1 in the four channels between the rows. Channel F, between the bias row and the follower row, holds nq, vcn, ks and the VSS line of the follower row's sources. Channel D, between the substrate tie and the lower well tie, holds o1, nd and o2. Channel E, under the first PMOS row, holds Z, o1b and ts. Channel B, between the two PMOS rows, holds one track each for VDD, pb, vcp, Z, nxa, nd, nq, IOFS and vcn.
- A net crosses a device row or a tie on Metal2, from a Via1 on its strap or gate landing to its track. The gate lines of the bias row and of the upper PMOS row, PD and IB over the bias row, and five tracks across the left end of the upper PMOS row to the copies, xmpb and xmpn are Metal2 as well. Each of those five nets climbs from channel B at its own x, with the higher track further right, so that no track crosses another net's climb.
- Every diode-connected device has one Metal1 box from its drain strap to its gate landing.
- The substrate ties meet a Metal1 spine at the right edge (x 101.62 to 102.22 µm), and the two well ties meet one at the left edge (x 1.26 to 1.86 µm). The upper well tie reaches the VDD rail through the resistors' VDD heads on the right. The sources of the first PMOS row have their own VDD track in channel B, which drops to the lower well tie on Metal2.
- o2 runs on Metal1 from the top plate's stack over the follower group, where it takes in the gate of xmf and the drain of xsn3, then along one track in channel D to xm5 and up on Metal2 to xm6c. In channel D the track of nd lies between those of o1 and o2.
- Each source head of xrdd, xrdc and xrdo steps out on Metal1 to its own Metal2 drop at the left edge, at x 0.52, 1.04 and 1.56 µm, and meets its copy's line from the west.

The script checks, before it writes the GDS, that no two nets' shapes touch on Metal1 or Metal2.

The cell uses Metal1 and Metal2 only, except at the capacitor. The core must keep its Metal3 and Metal4 off the two via stacks, and should keep them off the capacitor, where Metal4 would couple to nc under the bottom plate.

| Shape | Net | Area (µm) |
|---|---|---|
| Metal3 and Metal4 stack | nc | 28.20 to 29.00 by 6.36 to 7.16 |
| Metal3 and Metal4 stack | o2 | 28.20 to 29.00 by 27.16 to 27.96 |
| Metal5 and TopMetal1, capacitor and tabs | nc, o2 | 0.96 to 29.60 by 4.08 to 30.28 |

## Bench

benches/blocks/ccii.sp runs the conveyor alone. XF and XS are joined and loaded with eight rppd segments of 2 µm by 19.08 µm in series, as drawn in vic_rconv. Y is driven through 1 kΩ, Z is held at 1.0 V and IOFS at 1.6 V, each through 100 Ω, IB takes 4 µA from a source, PD is low and PDB high. A DC sweep sets Y to 0.1, 0.2 and 0.3 V, so the follower alone sources 4.5 to 16.3 µA over the corners. The deck prints the worst |V(XF) - V(Y)| (track_mv) and the worst error of I(IOFS) against the load current (copy_err_pct).

The row track in signoff/vic_ccii.toml holds track_mv to 0.1 mV at every corner. V(x) sets the macro's output through the conversion resistor, and we allow the conveyor 0.1% of the smallest input, 100 µV at 0.1 V. The figure is printed in mV as the row asks, so the bench lists it in `as_printed`. The copy error is printed and not limited. signoff notes the eight load segments as kit devices outside any layout, because they stand for the next block.

We checked once that the figure does not depend on the solver: with reltol = 1e-6 and vntol = 1e-10 the schematic figures at tt and fast did not change in five digits.

## Results

The extracted figures come from `signoff run signoff/vic_ccii.toml`, which ended in SIGNOFF PASS with DRC, LVS (49 devices and 10 ports) and extraction clean. The schematic figures come from `signoff sim signoff/vic_ccii.toml ccii --corner CORNER --schematic`.

| Corner | Tracking extracted (µV) | Tracking schematic (µV) | Copy error extracted (%) | Copy error schematic (%) |
|---|---|---|---|---|
| tt (3.3 V, 27 °C) | 2.537 | 2.537 | 0.070 | 0.070 |
| slow (ss, wcs, 3.0 V, 125 °C) | 4.144 | 4.150 | 0.134 | 0.134 |
| slow_cold (ss, wcs, 3.0 V, −40 °C) | 1.439 | 1.439 | 0.095 | 0.095 |
| fast (ff, bcs, 3.6 V, 125 °C) | 5.819 | 5.828 | 0.210 | 0.210 |

- Both figures are DC, so the wiring capacitance does not enter them. The small differences at 125 °C are most likely junction leakage, because the extracted netlist takes the junction areas from the drawing.
- The table is of the cell with the floor on o2. Before it the tracking figures were 1.903, 2.813, 1.317 and 3.854 µV extracted; the floor is the only change to the cell since, so it accounts for the rise, which stays under 6% of the row's limit.
- The extraction holds 489.3 fF of wiring. Summed over the Cw elements of build/signoff/vic_ccii/netlists/vic_ccii.spice, the nodes that the schematic once carried as estimated loads now hold o1 34.3 fF (5 fF estimated), o2 23.8 fF (10 fF), nd 33.4 fF (10 fF), ts 31.7 fF (5 fF), nq 32.9 fF (5 fF) and pb 37.5 fF (10 fF). o1b holds 30.7 fF. The parallel lines across the pair couple o1 to o1b by 9.7 fF and Y to XS by 9.6 fF, and o1 to o2 is 1.5 fF.

## Not run

We ran no mismatch samples, no noise and no AC or transient bench on this cell alone. The macro's rows reach its extracted capacitance through the extracted core in signoff/vic.toml. No antenna or density rules were run, and wire resistance was not extracted. LVS does not compare resistor bodies, so the lengths of the 98 µm and 60 µm resistors rest on the PCell parameters in the script.
