# Conveyor (vic_ccii)

The conveyor is the CCII- of the macro. A PMOS pair compares Y with XS, a gain stage drives the NMOS follower whose source is XF, and the follower's drain current is copied to Z and to IOFS through degenerated PMOS copies. The schematic is cells/vic_ccii.spice. layout/vic_ccii.py draws the cell from the kit's PCells (library SG13_dev) together with its wiring, and writes build/gds/vic_ccii.gds through `make build/gds/vic_ccii.gds`. The script reads every device size from the schematic, so a size changed there is drawn without a new plan.

The cell is 112.00 µm by 80.60 µm (9027.2 µm²), with its origin at the lower left corner. VSS runs along the bottom and VDD along the top as Metal2 rails 2.6 µm wide across the whole width.

## Follower loop

The follower loop runs from XS through the pair (24 µA a side), the gain stage (xm5a and xm5b, 48 µA) and the follower back to x. A Miller capacitor xcc of 1.2 pF from o2 to nc and a nulling resistor of 10.9 kΩ (xrc1 and xrc2) from nc to o1 compensate it. The loop is measured by Tian's method at XN/XS with the main loop opened for AC at g (loop bench, figures buffer_pm_deg and buffer_gm_db).

Above the nulling zero the loop's gain is no longer gm(pair)/Cc. It is set by gm(pair), Rc, gm(xm5) and the load on o2, so the zero can carry the crossover up into the poles at o2, at o1 (Rc with the gate of xm5 and the pair's drains), at the first-stage mirror (o1b) and at x (the follower at about 2 µA against an estimated 0.5 pF, most of it the mirror's cascode drains). The design therefore runs xm5 at twice the pair's side current, which moves the pole at o2 up, and lowers Rc so the gain above the zero and with it the crossover come down. The larger tail moves the mirror pole up, and Cc grows with gm(pair) so the loop's gain at 1 MHz, which sets the follower's closed-loop lag inside the main loop, does not fall.

| Corner | Follower pm (deg) | Follower gm (dB) | Main pm (deg) |
|---|---|---|---|
| tt (3.3 V, 27 °C) | 72.1 | 11.7 | 58.4 |
| slow (ss, wcs, 3.0 V, 125 °C) | 75.0 | 12.9 | 60.0 |
| slow_cold (ss, wcs, 3.0 V, −40 °C) | 75.6 | 11.3 | 59.7 |
| fast (ff, bcs, 3.6 V, 125 °C) | 67.5 | 11.4 | 57.9 |
| ff_cold (ff, bcs, 3.6 V, −40 °C) | 68.5 | 10.8 | 57.4 |
| ss_cold_bcs (ss, bcs, 3.0 V, −40 °C) | 68.6 | 11.2 | 57.6 |
| ff_3v0_hot (ff, bcs, 3.0 V, 125 °C) | 68.5 | 11.6 | 57.9 |
| ss_hot_bcs (ss, bcs, 3.0 V, 125 °C) | 68.3 | 11.9 | 57.7 |

Each figure is the worst over VIN 0.1, 0.6 and 1.1 V and IOUT 0.8 and 2.5 V at the four corners, and over IOUT 0.8 and 2.5 V at VIN 1.1 V at the crossings, all on the extracted core. They come from `signoff sim signoff/vic.toml loop`, `signoff sim signoff/vic_cold.toml loop` and the same command on a scratch copy of signoff/vic_cold.toml that holds the two hot crossings. At ff_cold the crossover is 19.4 MHz and the phase reaches −180° at 73.0 MHz. The schematic gives 74.2° and 12.2 dB there (`signoff sim signoff/vic_cold.toml loop --schematic`), so extraction now costs this loop about 6°.

### Where the margin went

Before this change the loop kept 51.0° and 4.4 dB at ff_cold on the extracted core, with the crossover at 28.0 MHz and the phase at −180° by 49.2 MHz. We found the cause in three ways, each on the extracted netlist of that run.

- A breakdown with the voltage injection alone (v(o1)/v(XS), v(o2)/v(o1) and v(XN)/v(o2)) showed 42° of lag in the first stage at the crossover, the gain stage 48° short of its ideal 180°, and 10.5° in the follower. The schematic had 6° less in the gain stage and 10° less in the follower.
- With the wiring capacitance of o2 and nc set to zero in the extracted netlist the loop had 59.3°, and with all of the wiring capacitance zero 61.3°. Only 35 fF of wiring sits on those two nodes, so o2 was the sensitive node.
- A sweep of Cc, Rc, the tail current and the gain-stage current on the extracted netlist, scaled device by device, showed that more current in either stage raised the crossover and lost margin unless Rc came down with it, and that the gain stage's current was the lever that bought phase.

### Attempts

Every figure below is from the extracted core unless it says otherwise. The base is the cell before this change (commit 2af7620). Its loop figures were run before the change, and its other figures through a scratch configuration that points at its own netlists and GDS.

| Step | Change | Follower pm, gm | Main pm | Other rows | Kept |
|---|---|---|---|---|---|
| 0 | base | 51.0°, 4.4 dB (ff_cold) | 56.96° (ff_3v0_hot) | THD at slow −63.5 dBc, wake peak 1.252 (tt) and 1.255 (slow_cold) | |
| 1 | gain stage 24 µA with xm5 in two units, Cc 1.13 pF, Rc 12.4 kΩ | 65.1°, 11.9 dB | 56.46° | THD −63.2 dBc, noise 75.5, wake peak 1.296 and 1.316 | no: wake peak |
| 2 | tail 48 µA, gain stage 48 µA, Cc 1.2 pF, Rc 10.9 kΩ | 66.8°, 10.9 dB | 57.35° | gm 0.43 % and gm_mc 0.76 % at fast, IOUT 2.5 V | no: gm |
| 3 | as 2, with xmx3, xmx4 and xmx7 4 µm long | 66.1°, 10.9 dB | 57.35° | THD −61.9 dBc | no: THD |
| 4 | as 2, with the three 2 µm long | 66.6°, 10.9 dB | 57.35° | below_glitch 50 nA at slow_cold | no: below_glitch |
| 5 | as 4, with the clamp xmlc 40 µm wide | 67.5°, 10.8 dB | 57.35° | every row below | yes |

- Step 1 slowed the pull-down on an overshoot after PD. With the clamp holding o2, Cc loads o1 as a plain capacitor, and the larger Cc and the second unit of xm5 made o1 rise later to the pull-down's threshold. More tail current gives o1 its slew rate back.
- In step 2 the loads carry 24 µA at W/L 2, so o1 stood 0.2 V higher at fast (1.146 V against 0.945 V on the schematic). The pull-down then leaked 0.78 µA at VIN 1.1 V instead of 0.16 µA, and the copy xmx7 does not follow it exactly.
- Longer devices in the pull-down's diode and copies cut the leak. At 4 µm the second harmonic at slow rose by 4 dB, at 1 µm the third, and 2 µm gave the least THD (−62.2 dBc against −61.9 and −61.2 dBc, slow THD deck rerun on a substituted copy of the extracted netlist).
- In step 4 xm5 at full drive below range pulled o2 under the clamp's level, so the follower's trickle and with it IOUT fell by 40 nA and dipped to −50 nA after VIN dropped to 0 V. The clamp at twice the width holds the floor. At slow_cold the least IOUT after the step is then +46 nA at both output levels (+8.4 nA before this change, `signoff sim signoff/vic.toml below`).

## Ports

Every signal port is a Metal2 box of 1.04 µm by 1.04 µm at the outline, with its label on Metal2 pin (10/25). Only the port's own net reaches the pin's area, so the core can land on it from Metal3.

| Pin | Centre (µm) | Function |
|---|---|---|
| Y | 0.52, 49.92 | input, gate of xm1 |
| XS | 0.52, 53.56 | sense input, gate of xm2 |
| XF | 0.52, 31.20 | follower source and pull-down drain |
| Z | 111.48, 44.20 | Iref less the follower current |
| IOFS | 111.48, 38.48 | copy of the follower current to the output |
| PDB | 111.48, 58.24 | power-down, low active |
| IB | 111.48, 16.64 | 4 µA bias input |
| PD | 111.48, 12.48 | power-down, high active |
| VSS | rail, y 0 to 2.6 | ground and substrate |
| VDD | rail, y 78.0 to 80.6 | supply and n-well |

XF and XS are one net (x) in the macro but two nets and two pins in this cell. The core joins them, so a swapped or open wire between the cells fails LVS.

## Floorplan

From the bottom, the cell holds the VSS rail, the Miller capacitor xcc at the left with the nulling resistors xrc1 and xrc2 and two NMOS rows beside it, one n-well with two PMOS rows, the three degeneration resistors, and the VDD rail.

- The input pair is one diffusion of 18 fingers, each 12 µm by 2 µm. A dummy finger stands at each end, and between them the two-finger units of xm1 (A) and xm2 (B) follow the order A B B A A B B A, so both devices share one centroid and a linear gradient along the row cancels. The sources share columns on ts, and the dummies have gate, source and drain on ts. The drains reach two Metal2 lines of equal length below the pair, and the gates two lines above it.
- xm5a, xm3, xm4 and xm5b are single-finger islands of 8 µm by 4 µm at one pitch and in one orientation, in that order, between two dummy islands on VSS. The two units of xm5 share the centroid of xm3 and xm4, and xm5a sits nearest the follower and the top plate of xcc.
- xm6c, xm6, xmptc and xmpt are six fingers of 8 µm each, in that order right of the pair, with xmlp at the right end of the row.
- xmpd, xmpc and xmpo are split into single-finger islands of 5 µm by 2 µm in the common-centroid order A B C C B A (A the diode xmpd, B the copy to Z, C the copy to IOFS), all in one orientation, with a dummy island on VDD at each end. One poly bar gates all six from nd. Their resistors xrdd, xrdc and xrdo lie side by side at a 1.56 µm pitch between two dummies with both heads on VDD, all 98 µm long with no bend. The three have their source heads at the left end, next to the copies, and their VDD heads at the right end.
- xcc is a cap_cmim 25 µm wide and 32 µm high, the size in the schematic. It rises 5 µm above the NMOS rows, so the lower well tie, the left VDD spine and the Metal2 run of XF lie under its upper edge, and the margin of its Metal5 plate reaches over the pair's o1b line. Both plates reach Metal2 through a Via2 to Via4 stack on the right of the capacitor, the top plate through a TopMetal1 tab and a Metal5 island at the height where o2 runs east over the follower.
- The other devices (the bias and mirror PMOS, the cascodes, the pull-down group xmx2 to xmx7, Iref, the Z mirror and the power-down switches) are single PCells in rows, with no matching arrangement.
- The floor on o2 (xmlc, xmls and xmlr) stands at the right end of the follower row, past the loads, with xmlp at the right end of the first PMOS row. o2 continues to the clamp along its track in channel D, the clamp's drain takes VDD from the lower well tie on Metal2, and fl climbs on Metal2 past the end of the tail source to xmlp.
- Substrate ties are 1 µm ptap1 strips under the VSS rail, below the NMOS bias row and above the follower row. `python3 -m artivo.rules build/gds/vic_ccii.gds` reports the farthest N+ area 9.9 µm from a tie (LU.b) and no wide-metal spacing violation. The n-well has an ntap1 strip 1 µm wide along its bottom and its top edge, and reaches 0.78 µm beyond each, because NW.e1 asks 0.62 µm around a tie under thick oxide. One ThickGateOx rectangle covers the n-well and one covers the NMOS rows.

Two facts of LVS shaped the arrays. A MOS dummy is dropped only when its gate, source and drain are one net, so every dummy here has all three on one net. LVS compares the total w and l of parallel devices but not ng, so a device split into islands matches its schematic line.

### Fill exclusion

Three rectangles, each the bounding box of a matched array grown by 1 µm, keep chip fill off the input pair, the loads with the gain device, and the follower copies with their resistors. They are drawn on the nofill purpose (datatype 23) of GatPoly, Metal3, Metal4, Metal5, TopMetal1 and TopMetal2, and on NoMetFiller (160/0), which the kit's filler also honours on Metal1 to Metal5.

Three of the kit's nofill layers are left out, because Magic reads them as obstructions. Activ.nofill (1/23) replaces the poly of every gate and resistor outside diffusion, and LVS then finds 42 PMOS and one rppd. Metal1.nofill and Metal2.nofill (8/23 and 10/23) each hide about 50 fF of the cell's wiring capacitance from extraction, which would make every extracted figure optimistic: an earlier state of this cell extracted 443 and 441 fF with one of them drawn, against 494.7 fF with none. The layers drawn here left DRC clean and moved the same extraction by 0.3 fF.

## Wiring

The wiring is drawn net by net in the script, as straight Metal1 and Metal2 runs on the 0.52 µm grid whose coordinates follow from the device straps, the pins and a fixed track for each net in each channel. Signal wires are 0.2 µm wide with Via1 landings of 0.29 µm, and the supply spines are 0.6 µm wide.

- Horizontal tracks are Metal1 in the four channels between the rows. Channel F, between the bias row and the follower row, holds nq, vcn, ks and the VSS line of the follower row's sources. Channel D, between the substrate tie and the lower well tie, holds o1, nd and o2. Channel E, under the first PMOS row, holds Z, o1b and ts, with ts on the highest track clear of that row's drain straps and o1b one track below. Channel B, between the two PMOS rows, holds one track each for VDD, pb, vcp, Z, nxa, nd, nq, IOFS and vcn.
- A net crosses a device row or a tie on Metal2, from a Via1 on its strap or gate landing to its track. The gate lines of the bias row and of the upper PMOS row, PD and IB over the bias row, and five tracks across the left end of the upper PMOS row to the copies, xmpb and xmpn are Metal2 as well. Each of those five nets climbs from channel B at its own x, with the higher track further right, so that no track crosses another net's climb.
- Every diode-connected device has one Metal1 box from its drain strap to its gate landing. Each cascode's source strap steps down between the devices to the drain strap of its current source.
- The substrate ties meet a Metal1 spine at the right edge (x 109.62 to 110.22 µm), and the two well ties meet one at the left edge (x 1.26 to 1.86 µm). The upper well tie reaches the VDD rail through the resistors' VDD heads on the right. The sources of the first PMOS row have their own VDD track in channel B, which drops to the lower well tie on Metal2.
- o2 runs on Metal1 from the top plate's stack over the follower group, where it takes in the gate of xmf and the drain of xsn3, then along one track in channel D past both units of xm5 to the clamp, with Metal2 drops to xm5a, xm5b and xm6c. In channel D the track of nd lies between those of o1 and o2, and the o1 branch ends at xm5b's gate.
- Z reaches its pin from channel B on Metal2 past the end of the first PMOS row. IOFS runs to its pin on Metal2 past the tail source and on Metal1 under fl's climb.
- Each source head of xrdd, xrdc and xrdo steps out on Metal1 to its own Metal2 drop at the left edge, at x 0.52, 1.04 and 1.56 µm, and meets its copy's line from the west.

The script checks, before it writes the GDS, that no two nets' shapes touch on Metal1 or Metal2.

The cell uses Metal1 and Metal2 only, except at the capacitor. The core must keep its Metal3 and Metal4 off the two via stacks, and should keep them off the capacitor, where Metal4 would couple to nc under the bottom plate.

| Shape | Net | Area (µm) |
|---|---|---|
| Metal3 and Metal4 stack | nc | 28.20 to 29.00 by 6.36 to 7.16 |
| Metal3 and Metal4 stack | o2 | 28.20 to 29.00 by 27.16 to 27.96 |
| Metal5 and TopMetal1, capacitor and tabs | nc, o2 | 0.96 to 29.60 by 4.08 to 37.28 |

## Bench

benches/blocks/ccii.sp runs the conveyor alone. XF and XS are joined and loaded with eight rppd segments of 2 µm by 19.08 µm in series, as drawn in vic_rconv. Y is driven through 1 kΩ, Z is held at 1.0 V and IOFS at 1.6 V, each through 100 Ω, IB takes 4 µA from a source, PD is low and PDB high. A DC sweep sets Y to 0.1, 0.2 and 0.3 V, so the follower alone sources 4.5 to 16.3 µA over the corners. The deck prints the worst |V(XF) - V(Y)| (track_mv) and the worst error of I(IOFS) against the load current (copy_err_pct).

The row track in signoff/vic_ccii.toml holds track_mv to 0.1 mV at every corner. V(x) sets the macro's output through the conversion resistor, and we allow the conveyor 0.1% of the smallest input, 100 µV at 0.1 V. The figure is printed in mV as the row asks, so the bench lists it in `as_printed`. The copy error is printed and not limited. signoff notes the eight load segments as kit devices outside any layout, because they stand for the next block.

We checked once that the figure does not depend on the solver: with reltol = 1e-6 and vntol = 1e-10 the schematic figures at tt and fast did not change in five digits.

## Results

The extracted figures come from `signoff run signoff/vic_ccii.toml`, which ended in SIGNOFF PASS with DRC, LVS (50 devices and 10 ports) and extraction clean. The schematic figures come from `signoff sim signoff/vic_ccii.toml ccii --corner CORNER --schematic`.

| Corner | Tracking extracted (µV) | Tracking schematic (µV) | Copy error extracted (%) | Copy error schematic (%) |
|---|---|---|---|---|
| tt (3.3 V, 27 °C) | 4.90 | 4.90 | 0.070 | 0.070 |
| slow (ss, wcs, 3.0 V, 125 °C) | 15.19 | 15.20 | 0.133 | 0.133 |
| slow_cold (ss, wcs, 3.0 V, −40 °C) | 3.15 | 3.15 | 0.095 | 0.095 |
| fast (ff, bcs, 3.6 V, 125 °C) | 12.50 | 12.50 | 0.211 | 0.211 |

- Both figures are DC, so the wiring capacitance does not enter them.
- The tracking error was 1.4 to 5.8 µV before the follower loop's new sizes. xm6 and the tail carry equal currents (47.8 µA at tt on the schematic), so the densities of xm5 and xm3 match. We have not split the rise between its causes. The pair and loads at twice the current have about half the output resistance, so the first stage's gain is lower, which is the likely one.
- The extraction holds 533 fF of wiring. Summed over the Cw elements of build/signoff/vic_ccii/netlists/vic_ccii.spice, o1 holds 41.9 fF, o2 31.4 fF, nd 33.5 fF, ts 37.5 fF, nq 33.1 fF, pb 56.9 fF and o1b 32.7 fF. The parallel lines across the pair couple o1 to o1b by 9.7 fF and Y to XS by 9.5 fF, and o1 to o2 is 3.1 fF.

The macro's rows on the extracted core with this cell, one bench and corner at a time through `signoff sim signoff/vic.toml BENCH`:

| Row | Limit | Now | Before this change |
|---|---|---|---|
| noise at tt | 80 nV/rtHz | 75.25 (75.31 on the schematic) | 75.5 |
| thd at slow | −60 dBc | −62.29 dBc | −63.46 dBc |
| idd at tt | 0.5 mA | 0.297 mA | 0.237 mA |
| gm, worst | 1 % | 0.143 % (fast, IOUT 2.5 V) | 0.109 % |
| gm_mc, 30 samples, worst | 1 % | 0.394 % (fast, IOUT 2.5 V) | 0.270 % |
| wake, worst | 5 µs | 2.26 µs (slow) | 2.51 µs |
| wake peak, aim | 1.2 | 1.188 to 1.240 | 1.20 to 1.26 |
| below_glitch | 1 nA | 0 | 0 |
| model_thd, worst | 3 dB | 1.94 dB (fast) | 1.23 dB |

THD at slow lost 1.2 dB, mostly in its second harmonic (−68.5 against −71.9 dBc), which moves with the length of the pull-down's diode (Attempts above) and which we did not remove. The row keeps 2.3 dB of margin at 100 kHz.

## Not run

We ran no mismatch samples, no noise and no AC or transient bench on this cell alone. The macro's rows reach its extracted capacitance through the extracted core in signoff/vic.toml. No antenna or density rules were run, and wire resistance was not extracted. LVS does not compare resistor bodies, so the lengths of the 98 µm and 21 µm resistors rest on the PCell parameters in the script. The crossings of the specification's ranges other than the follower loop's were not rerun with this cell.
