# OTA (vic_ota)

vic_ota is the folded-cascode OTA that drives the gate bus g of the supply mirror from the conveyor's Z node. Besides the OTA itself the cell holds its bias, the Z reference, the Rz and Cz network on Z and the window clamp on the capacitor node zz. The circuit is cells/vic_ota.spice, unchanged except that its estimated wire loads are gone, because the drawn cell takes its capacitance from extraction.

layout/vic_ota.py draws the cell from the kit's PCells (library SG13_dev), and `make layout` runs it to write build/gds/vic_ota.gds. The cell is 68.00 µm by 140.00 µm (9520 µm²), with its origin at the lower left corner of the VSS rail.

## Ports

Every signal pin is a 1 µm by 1 µm Metal2 box on the right edge, with no other Metal2 of the cell over it, so the core can land a via on it from Metal3. PD, INP, PDB and OUT arrive on Metal1 through a Via1 under the pin. IB leaves its pin upwards on a 0.3 µm Metal2 strip along the edge (x = 67.35 to 67.65 µm, up to y = 34.15 µm). The nearest other Metal2 is the VDD column at x = 65.55 to 65.85 µm, which runs from y = 20.35 µm to the VDD rail.

| Pin | Layer | Centre (µm) | Function |
|---|---|---|---|
| VDD | Metal2 rail, 2.5 µm, full width, top edge | (34.00, 138.75) | supply, n-wells of the PMOS and of the degeneration resistors |
| VSS | Metal2 rail, 2.5 µm, full width, bottom edge | (34.00, 1.25) | ground, substrate, bottom plates of Cz |
| PD | Metal2 | (67.50, 13.00) | power-down pull-downs |
| INP | Metal2 | (67.50, 19.00) | input, the Z node |
| IB | Metal2 | (67.50, 27.00) | 4 µA bias current in |
| PDB | Metal2 | (67.50, 80.00) | power-down pull-ups |
| OUT | Metal2 | (67.50, 100.00) | output, the gate bus g |

## Floorplan

Cz sets the size. Its two 66 µm by 66 µm MIMs are stacked over almost the whole cell, 6.4 µm apart, and everything else is placed under them.

- The bottom plates (Metal5, VSS) are joined by a Metal5 strap at the left and taken to the VSS rail by a via stack at (34.0, 1.25).
- The top plates (TopMetal1, zz) are joined by a TopMetal1 bridge at the right. The bridge lands on a Metal5 island between the plates, and a via stack brings zz down to Metal2 at (63.5, 70.0).
- Metal3 and Metal4 appear only in these two stacks, each 0.70 µm by 0.61 µm. Metal5 and TopMetal1 cover almost the whole cell, so the core must not route on them here.

The left column is the input group, in one n-well on VDD with a 1 µm ntap bar along its left side.

- The four degeneration resistors are 120 µm bars at a 2 µm pitch in the order D A1 B1 B2 A2 D, where A is xra1 and xra2, B is xrb1 and xrb2 and D is a dummy with all three terminals on VDD. Each side is therefore common-centroid about the middle of the array. ts, sa and sb leave at the bottom ends, and the series straps (ra, rb) are at the top ends. The right dummy reaches VDD through a Metal1 strap beside the array.
- The input pair sits below the resistors as four single-finger islands in the order A B B A, where A is a finger of xma and B a finger of xmbb. The right pair of islands is mirrored, so the source side of every finger faces outwards and both devices share one centroid. LVS merges the islands back into xma and xmbb (w = 4 µm, ng = 2).

Rz (xrz1, xrz2, 97.5 µm each) and xrzr (25 µm) stand beside the input group over the substrate, with their bodies on VSS.

The right part holds the transistors in rows.

- The NMOS rows lie between two ptap bars at y = 1.8 µm and y = 23.0 µm. The folding sinks xmsa and xmsb are stacked in adjacent rows at the same x and in the same orientation. The folding cascodes xmca and xmcb stand side by side, and so do xmzl and xmzr, the two Z references.
- xmchr and xmch each sit in an n-well of their own, tied to zh and zz by their own ntap, 3.9 µm apart.
- The PMOS band is one n-well on VDD with two ntap bars. The mirror xmta and xmtb and its cascodes xmtca and xmtcb stand side by side as pairs, and the tail xmpt sits next to its reference xmpb.
- We drew no MOS dummies and no guard rings. The bars keep every N+ area within the 20 µm of LU.b.
- One ThickGateOx rectangle covers the whole cell.

## Wiring

The wiring is drawn net by net in layout/vic_ota.py, not routed. Every wire is a straight segment whose coordinates are taken from the placed devices, their straps and the pins. It uses Metal1 and Metal2 only, with 0.3 µm wires and 0.19 µm Via1 cuts.

- Each MOS has its sources and drains strapped on Metal1 below and above the diffusion and a contacted poly bar above, because the PCell leaves its fingers and alternate columns unwired. A diode-connected device gets a Metal1 tie from its upper strap to its gate bar.
- Metal2 runs vertically. It lands on straps, gate bars and tracks through a Via1 at each stop, and it passes freely over the device rows.
- Metal1 runs horizontally in the channels between the device rows. The lower channel, between the first two NMOS rows, takes zz, INP, fa, fb, zref and ts out of the input group at y = 8.55 to 11.55 µm. The others run under xmsa (fb), between xmsb and the upper ptap (zref and INP, and on the right PD, vcl and VDD), between the two bias rows (szr), under the two clamp PMOS (zh, vcn and zz), between the PMOS rows (nt) and above the PMOS band (ua, ta, tb and ts).
- vcp, vct, pb, vcn, zh, zl, OUT and ua run straight up on Metal2 from the NMOS rows to the PMOS band. Between the two, only zref and vcl jog on Metal1, at y = 40.6 µm and y = 52.0 µm.
- ts climbs on Metal2 in the gap left of Rz and crosses over the top of Rz at y = 112 µm. No Metal1 or Metal2 lies over any resistor body.
- VDD reaches the PMOS band and xmcl through two Metal2 columns (x = 25.9 µm and 65.7 µm), and the input group's ntap and dummies through a Metal1 bar under the VDD rail. VSS reaches the rail through a row of Via1 on the lower ptap and two Metal2 columns (x = 30 µm and 40 µm) that also take the upper ptap and the sinks.

## Bench

benches/blocks/ota.sp feeds the OTA from {vdd}, sinks IB through a 4 µA source, holds PD at 0 V and PDB at VDD, and drives INP from a DC source through 100 kΩ. OUT is held at VDD − 0.9 V through 100 Ω, with 14 pF of cap_cmim to VDD standing for the gate bus. The source is swept from 0.5 to 1.5 V in 1 mV steps. The transconductance is dI(OUT)/dV(INP) where I(OUT) crosses zero, which is the balance that the loop holds. It is taken against V(INP), so the clamp's leakage through the 100 kΩ does not enter it. The bench also prints V(INP) at the balance and its offset from zref.

The row gm in signoff/vic_ota.toml holds the transconductance between 5.69 and 11.99 µS at every corner. The main loop's phase margin was set on this block's schematic, which gives 7.59 µS (slow) to 9.59 µS (fast), and the band is that spread widened by 25% each way. The schematic's comment of about 14 µS is a hand estimate. The pair's own 1/gm and its body effect (its n-well is on VDD) add to the 62 kΩ, and the bench measures 9.17 µS at tt.

## Results

The figures come from `signoff run signoff/vic_ota.toml`, which ended in SIGNOFF PASS with DRC, LVS (51 devices and 7 ports) and extraction clean. The schematic figures come from `signoff sim signoff/vic_ota.toml ota --corner CORNER --schematic`.

| Corner | gm extracted (µS) | gm schematic (µS) | V(INP) at balance (mV) | Offset from zref (mV) |
|---|---|---|---|---|
| tt (3.3 V, 27 °C) | 9.166 | 9.166 | 1048.2 | −0.22 |
| slow (ss, wcs, 3.0 V, 125 °C) | 7.592 | 7.592 | 1090.8 | −0.33 |
| slow_cold (ss, wcs, 3.0 V, −40 °C) | 8.396 | 8.396 | 1117.9 | −0.03 |
| fast (ff, bcs, 3.6 V, 125 °C) | 9.589 | 9.589 | 971.8 | −0.80 |

- The extracted and schematic figures agree to four digits, because the measure is DC and Magic writes every device back with its drawn size. The offset columns are the same on both netlists.
- The extraction adds 618.9 fF of wiring capacitance. Summed over their coupling terms, the nets that carried estimated loads in the schematic now carry fa 13.9 fF (estimate 5 fF), fb 15.7 fF (5 fF), ua 40.4 fF (10 fF), ts 22.4 fF (5 fF) and zz 51.2 fF (10 fF), and OUT carries 19.0 fF. vcl carries 19.7 fF. Most of the rest lies on VDD, VSS and the floating resistor bodies, as in vic_rconv.
- `python3 -m artivo.rules build/gds/vic_ota.gds` passes, with no wide-metal spacing violation and the farthest N+ area 10.1 µm from a tie.

## Window clamp after power-down

In power-down xsn4 pulls vcl, the gate of the lower clamp, to VSS, and xsn2 pulls INP and with it zz to VSS. After PD falls the clamp can hold zz only once vcl is back, and until then Z stays low, so the OTA keeps pulling g down after MS has taken over from the follower. xmpcl therefore charges vcl with 1 µA. The diode xmclr (16 µm) carries that current at twice its former density, and xmcl is half its width, so the clamp still carries about 0.5 µA with zz at zl and the window keeps its place.

| | Before | Now |
|---|---|---|
| xmpcl | 1u/16u, 0.125 µA | 1u/2u, 1 µA |
| xmclr | 4u/1u | 16u/1u, two fingers |
| xmcl | 16u/1u, two fingers | 8u/1u |
| xmpzl | 4u/2u, 4 µA | 3u/2u, 3 µA |

The figures below come from the wake bench with IOUT at 1.6 V (`signoff sim signoff/vic.toml wake --at vin=0.1,1.0`) and the pulse bench, on the extracted core before and after the change. The first two bullets are at VIN 0.1 V.

- At 0.125 µA vcl took about 0.8 µs to rise, zz sat near 0 V until 0.6 µs after PD fell, and g went 80 mV past its final level at tt. MS then over-supplied, x rose to 0.3 V, and IOUT peaked at 3.16 (tt), 2.59 (slow), 4.32 (slow_cold) and 2.16 (fast) times its final value.
- At 1 µA vcl is within 10% of its level 0.07 µs (tt) and 0.09 µs (slow_cold) after zref, and g goes about 20 mV past its final level. The peaks are 1.37, 1.37, 1.45 and 1.64, and the output is back within 1% after 2.08 to 2.73 µs (2.50 to 4.00 µs before).
- At VIN 1.0 V the peaks stay at 1.20 to 1.25, and after a 50 ns PD pulse (pulse bench) they fall from 1.31 to 1.50 to 1.30 to 1.45.

What remains is outside the window clamp. At VIN 0.1 V the peaks at fast and slow_cold are the conveyor's follower overshooting x for about 10 ns when the bias comes up, and at tt and slow a spike of about 30 ns when sd and od charge back and MOC conducts ahead of MSC. At VIN 1.0 V and after a PD pulse the follower sits at its current limit while g slews, and the overshoot comes when x reaches VIN and the conveyor's gain stage has to leave the rail.

THD at slow moved from −63.46 to −63.38 dBc, and the loop, noise, gm, start-up, ramp, below-range and model rows hold on the extracted core (runs of `signoff sim signoff/vic.toml` on each bench).

## Not run

We ran no mismatch, noise, AC or transient on this cell alone, and `make crossings` runs its bench on the schematic only. The macro's rows, the loop's phase margin among them, reach this layout through the extracted core in signoff/vic.toml. Wire resistance was not extracted, and no antenna or density rules were run.
