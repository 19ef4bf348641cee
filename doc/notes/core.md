# Drawn core (vic_core)

The core places the four drawn cells and Cg, and wires them as cells/vic_core.spice connects them. layout/vic_core.py reads each cell's GDS from build/gds, takes its pins from the labels, and writes build/gds/vic_core.gds through `make layout`. The cell is 735.66 µm by 170.60 µm (125 504 µm²), with its origin at the lower left corner.

## Floorplan

The cells stand in one row on a common Metal2 VSS line, in the order vic_ccii, vic_ota, vic_rconv and vic_mirror. Cg (56 µm by 56 µm) lies over the mirror, which uses Metal2 and below. A channel of Metal4 tracks runs above the row, with one track a net, and a Metal4 VDD bus runs above the channel. Every cell pin rises on a Metal3 column of its own in the gap beside its cell and lands on its track with a via.

- The gaps are derived from the pin lists and the wire widths. Right-edge pins take columns going rightwards in order of falling pin height, left-edge pins going leftwards, so no stub crosses a column.
- The core's edge pins sit on Metal2 at the top edge, over the mirror, each on its own Metal3 column from its track.
- The wiring uses Metal2 to Metal4 outside the cells. The conveyor's capacitor stacks and the OTA's Cz plates are kept free of core metal, as their notes ask.

## Resistor head

The conversion resistor is sensed on its own TOP head, so the wiring to it lies outside the sense loop (design review row M5). vic_rconv grows its TOP and BOT heads to 1.96 µm by 1.26 µm of Metal1 inside its tie ring, and the core lands on them as follows.

- TOP carries two groups of Via1. The three left columns (nine cuts) take the x node's current from a 2 µm Metal2 plate that rises over the ring into a 2 µm Metal3 strap. The conveyor's XF arrives on that strap from a 2 µm Metal4 track in the channel, and the mirror's XD on a 2 µm Metal4 strap at the height of its pin, over the mirror's Metal3 columns.
- The last column (three cuts) rises on its own Metal2 line to the XN pin. No current flows in it.
- The conveyor's XS comes down on a Metal3 line of its own to the XS pin beside XN.
- BOT carries fifteen Via1 under one Metal2 plate of 1.96 µm by 5.1 µm, which is the RGND pin.

The macro's top cell joins XN and XS, and that join is the Kelvin point. RGND is joined to VSS at the macro's edge by the top cell, and its wire adds to R one for one.

## Ports

| Pin | Layer | Box (µm) | Function |
|---|---|---|---|
| XN | Metal2 | 210.105 to 211.105 by 24.96 to 25.96 | sense tap on the resistor's TOP head |
| XS | Metal2 | 211.705 to 212.705 by 24.96 to 25.96 | the conveyor's sense input |
| RGND | Metal2 | 229.45 to 231.41 by 21.85 to 26.96 | return of the resistor, over BOT |
| VIN, IOUT, GO, GM, PD, PDB, IB_CCII, IB_OTA, IB_MIR | Metal2, 1.0 µm wide | x from 258.76 in steps of 1.6, y 169.1 to 170.6 | top edge |
| VDD | Metal2 | 730.66 to 732.66 by 169.1 to 170.6 | top edge, on the VDD bus |
| VSS | Metal2 | line along the bottom edge, 2.4 µm | ground and substrate |

The top cell reaches XN, XS and RGND from Metal3. Metal3 above RGND and between XS and the mirror's columns is free up to the channel.

## Wire resistance

We extracted the core once with resistance (`signoff extract` on a scratch copy of signoff/vic_core.toml with `parasitics = "rc"` on the cell) before and after the change, and solved the resistor network of the x and RGND nets with numpy. The current is injected where the cascode's drain fingers or the follower's source fingers meet the net and taken out at the resistor's terminal. Sign-off itself stays on capacitance only.

| Path | Before (Ω) | After (Ω) |
|---|---|---|
| TOP terminal to XN pin, current from the cascode | 32.40 | 2.50 |
| TOP terminal to XN pin, current from the follower | 27.20 | 2.50 |
| BOT terminal to RGND pin | 41.50 | 3.27 |

- Each figure holds 2.50 Ω for the head's contact to the poly, as Magic models it (the contact bar at 15 Ω a cut). The rppd model leaves 2.25 Ω of its own end resistance out of an extracted device (postsim = 1), so that contact belongs to the resistor. Without it the wire in series with R outside the loop was 29.9 Ω on the x side and 39.0 Ω at RGND, 68.9 Ω in all or 0.34% of 20 kΩ, and it is now 0.77 Ω, all of it at RGND (0.004%).
- With the sense on its own line the XN figure is the same for either current, because the sense tap carries none.
- The XS line from its pin to the conveyor's gate is 114 Ω, which carries no current.

## Neighbours of sd and od

The matched drain nodes of MS (sd) and MO (od) leave the array on Metal1 verticals at the mirror's left edge and run the length of the mirror in its routing channel (mirror notes). The table gives every net coupling more than 1 fF to either node, summed over the Cw elements of a capacitance extraction of the core (`signoff extract signoff/vic_core.toml vic_core`). The unit source nodes, each under 2 fF, are left out.

| Net | Before, to sd (fF) | Before, to od (fF) | After, to sd (fF) | After, to od (fF) |
|---|---|---|---|---|
| GM | 93.04 | 66.49 | 79.15 | 78.99 |
| PDB | 41.03 | 0.11 | 0.11 | 0.08 |
| VDD | 61.01 | 79.87 | 81.15 | 74.70 |
| VSS | 17.12 | 35.82 | 112.61 | 111.17 |
| sd to od | 91.11 | | 39.31 | |
| vc | 18.93 | 17.11 | 17.87 | 17.07 |
| XN | 17.33 | 3.07 | 17.19 | 3.03 |
| IOUT | 7.60 | 17.35 | 3.21 | 17.18 |

- Only the supplies now differ by more than 1 fF between the two. XN to sd and IOUT to od are each cascode's own drain over its source, and are equal.
- At wake-up PDB swings 3.3 V, which pushed about 135 fC into sd alone before. It now runs above a VSS shield.

## Fill exclusion

The chip's fill must stay out of the matched arrays (design review row M8). Each cell draws one rectangle, the array's bounding box grown by 1 µm, on GatPoly:nofill (5/23) and on NoMetFiller (160/0): the MS and MO array with its source resistors in vic_mirror, the input pair with its degeneration resistors in vic_ota, and the whole resistor in vic_rconv. The conveyor's arrays are drawn in vic_ccii with the same rule.

- The kit's filler places Activ and GatPoly tiles only outside both the Activ and the GatPoly exclusion, so GatPoly:nofill keeps out both. NoMetFiller keeps out the metal tiles on Metal1 to Metal5, TopMetal1 and TopMetal2.
- The nofill purposes of Activ and of the metals are not drawn. Magic reads them as obstructions on the planes of the active area and of each metal and drops the capacitance over them: on an earlier build of this change, with all nine nofill layers the core's extracted wiring fell from 4851.7 fF to 4169.2 fF (Activ and GatPoly alone 4649.0 fF, the metals alone 4374.4 fF). Activ:nofill also paints over poly and the rppd bodies, and LVS then loses the resistors.
- GatPoly:nofill costs 5.7 fF of extracted wiring (4838.2 fF against 4844.0 fF with the exclusion removed from a copy of the GDS), 7.1 fF of it on GM (920.4 fF against 927.4 fF). NoMetFiller alone changed no figure.
- A GatPoly:nofill shape may be at most 400 µm long (GFil.i). The mirror's is split at the array's centre by a 0.6 µm slit, which no tile fits.

## Densities

Densities of the core over its bounding box, with the layers formed as the kit's density deck forms them (drawing and filler), from a scratch script with the klayout module on build/gds/vic_core.gds:

| Layer | Core (%) | Chip limits (%) | Rules |
|---|---|---|---|
| Activ | 10.59 | 35 to 55 global, 25 to 65 in any 800 µm by 800 µm window | AFil.g, AFil.g1, AFil.g2, AFil.g3 |
| GatPoly | 8.75 | at least 15 global | GFil.g |
| Metal1 | 4.85 | 35 to 60 global, 25 to 75 in any window | M1.j, M1.k, MFil.h, MFil.k |
| Metal2 | 12.48 | as Metal1 | Mn.j, Mn.k, MFil.h, MFil.k |
| Metal3 | 2.29 | as Metal1 | Mn.j, Mn.k, MFil.h, MFil.k |
| Metal4 | 3.40 | as Metal1 | Mn.j, Mn.k, MFil.h, MFil.k |
| Metal5 | 10.47 | as Metal1 | Mn.j, Mn.k, MFil.h, MFil.k |
| TopMetal1 | 9.85 | 25 to 70 global | TM1.c, TM1.d |

The limits come from SG13G2 Layout Rules, Sections 5.6, 5.9, 5.16, 5.17, 5.18, 5.22 and 5.25. They are judged on the chip after fill, not on the macro. The chip's fill raises the densities around the macro, and the excluded boxes (23 245 µm² of the core's area) stay empty.

## Results

`signoff run signoff/vic_core.toml` ended in SIGNOFF PASS, with DRC, LVS (184 devices and 14 ports) and extraction clean and the func row within its limit at every corner: 0.0068% (tt), 0.0114% (slow), 0.0025% (slow_cold) and 0.0376% (fast) of full scale. `python3 -m artivo.rules build/gds/*.gds` passes.

The macro's rows on this core come from `signoff sim signoff/vic.toml BENCH --corner C`, with the core extracted and vic_bias as a schematic:

| Row | Run | Figure | Limit |
|---|---|---|---|
| gm | fast, `--at vout=2.5` | 0.1087% | 1% |
| gm_mc, 30 samples | fast, `--at vout=2.5` | 0.283% | 1% |
| gm | tt, `--at vout=2.5` | 0.0089% | 1% |
| gm_mc, 30 samples | tt, `--at vout=2.5` | 0.163% | 1% |
| func | tt | 0.0068% | 2% |
| pm | fast, `--at vin=1.1 --at vout=2.5` | 57.01 deg | 55 deg |
| buffer_pm | fast, `--at vin=1.1 --at vout=2.5` | 62.70 deg (gain margin 5.77 dB) | 55 deg |
| thd | slow | -64.02 dBc | -60 dBc |
| wake | slow_cold | 2.52 us, peak 1.256 times the final value | 5 us |

The gm row reads R between the join of XN and XS and RGND, so the sensed resistor now excludes the x wiring. On an earlier build of this change, with the same nominal gm of 0.1087% at fast, gm_mc was 0.297% there. We did not trace which samples moved.

## Not run

We ran no antenna or density deck on the core, and resistance was extracted only for the table above.
