# Output mirror layout (vic_mirror)

The mirror is drawn in layout/vic_mirror.py from the kit's PCells (library SG13_dev), and `make build/gds/vic_mirror.gds` writes the GDS. The circuit is cells/vic_mirror.spice as it stands. Only its estimated wire loads were removed, because the drawn cell takes its capacitance from extraction. The cell is 486.0 µm by 111.7 µm (54 286 µm²), with its origin at the lower left corner. The script reads the sizes of the MS and MO unit, its source resistor and the cascodes from cells/vic_mirror.spice, and places the array and the cascodes from those sizes and the PCells' measured shapes. A scratch build with units of w = 72 µm and source resistors of l = 80 µm in the netlist, and no change to the script, passed DRC and LVS (`signoff run` with `--only drc,lvs` on a copy of signoff/vic_mirror.toml).

## Floorplan

From the top edge down the cell holds the VDD rail, the MS and MO array between its two resistor bands, the lower VDD line, the band of bias resistors, the cascodes and small PMOS, a routing channel, the NMOS row over its substrate tie, the pedestal resistor bank and the VSS rail. Metal1 and Metal2 are the only metals used.

### MS and MO array

- The sixteen units (w = 75 µm, l = 4 µm, ng = 8) stand in two rows of ten columns at a 44 µm pitch, all in the same orientation. The row height follows from the finger width, and the pitch from the resistor PCell's length: a pair of columns spans its two staggered resistors end to end with 1.18 µm between the blocks. Row 1 reads D A B B A A B B A D and row 2 reads D B A A B B A A B D, where A is MS, B is MO and D is a dummy. A and B have the same centroid in x and in y.
- Each dummy is a full unit with its gate, source and drain on VDD, and a dummy resistor with both heads on VDD. LVS drops both.
- Every unit has its own rppd resistor (w = 2 µm, l = 83.6 µm, straight) in the band on its source side, and every resistor lies horizontally. Each pair of columns shares a block of two resistor lines. The resistor of the even column sits on the outer line and is shifted 2 µm to the left, so the two source heads meet in the gap between the pair and each VDD head reaches its rail or line without crossing a resistor body. No metal crosses a resistor body anywhere in the cell.
- In both rows and for both devices, A and B units sit on the outer and inner lines equally often (two each per row), and their source straps reach left and right equally often.
- The gate bars of both rows face the middle, where one Metal1 strip joins them and a Metal2 bus over it takes G to the left edge. Two Metal2 tracks, sd and od, run over every unit of each row, and each unit has Via1 only to its own track. sd runs nearer the gate bus in the upper row and od in the lower one, so both see the gate alike.
- Both tracks leave at the left end on Metal1 verticals, each between two VDD shields of 0.3 µm (x = 0.3, 2.0 and 3.7 µm), with G's vertical inside them at x = 4.5 to 5.1 µm.
- An ntap piece runs along the outer side of every unit under a Metal2 VDD line, and the source verticals pass between the pieces. One NWell and one ThickGateOx rectangle cover both rows.

### Cascodes, bias and small devices

- MSC and MOC (w = 500 µm, l = 1 µm, ng = 50) stand side by side under the array, 4 µm apart and in the same orientation. The XD and OUT tracks both run over both cascodes, and so do the sd and od lines over their source straps, so the two differ only in where their vias sit. A VDD line between the OUT track and the sd line keeps IOUT off sd, as the sd line keeps XD off od. Their gate bars drop to the vc track.
- xrp1 and xrp2 form one staggered pair in the bias band with their source heads together, and xmp1 and xmp2 sit on either side of those heads. xrd0 and xrr form a second pair above xmd0 and xmr in the same way.
- The other PMOS sit in the same row, xmvu (gate on sd) last at the right end. Every gate, source and drain that is not on VDD drops on Metal1 into a channel of Metal2 tracks, one for each net. From the bottom, od and sd each run between two VSS shields of their own width (0.6 µm at 0.45 µm), joined at the right end to the VSS rail, and PDB, PD and the bias nets follow above them. Ntap strips run over the cascodes and the PMOS row, and one NWell and one ThickGateOx rectangle cover them all.
- The NMOS row sits under the channel. Sources on VSS run down to a ptap strip under the row, and LU.b is met with at most 5.25 µm to a tie.

### Pedestal sinks

The five pedestal units stand side by side in one row, in the order xmks1, xmko1, xmkr, xmko2, xmks2, with a dummy unit at each end. Their seven 390 µm rppd lines (w = 0.5 µm, straight) form a staircase under them that steps 11 µm per line. Every left head therefore reaches the VSS rail and every right head its own NMOS without crossing a body. The dummy NMOS and dummy lines are wholly on VSS, and the sd and od units sit symmetrically about the reference unit.

### Fill exclusion

One rectangle over the MS and MO array and its source resistors, grown by 1 µm, lies on NoMetFiller (160/0), and the same box on GatPoly:nofill (5/23) in two halves with a 0.6 µm slit at the array's centre, because a GatPoly:nofill shape may be at most 400 µm long (GFil.i, SG13G2 Layout Rules, Section 5.9). The core notes give the reason for these two layers.

## Ports

| Pin | Centre x (µm) | Centre y (µm) | Layer |
|---|---|---|---|
| VDD | 243.00 | 110.20 | Metal2 rail, 3 µm wide, whole width |
| VSS | 243.00 | 1.50 | Metal2 rail, 3 µm wide, whole width |
| G | 0.60 | 86.10 | Metal2 at the left edge |
| XD | 0.60 | 43.00 | Metal2 at the left edge |
| OUT | 0.60 | 48.00 | Metal2 at the left edge |
| IB | 0.60 | 31.15 | Metal2 at the left edge |
| PD | 0.60 | 29.70 | Metal2 at the left edge |
| PDB | 0.60 | 28.25 | Metal2 at the left edge |

Every signal pin is a Metal2 box 1.2 µm wide and 1.0 to 1.6 µm high, with no other Metal2 over it.

## Bench

benches/blocks/mirror.sp drives G from a DC source through 1 kΩ and sweeps it from 0.4 to 1.2 V below VDD in 5 mV steps. XD is held at 0.6 V and OUT at 2.5 V, each through 100 Ω, with 5 pF on OUT. IB takes 4 µA from an ideal source, PD is low and PDB high. The figure is the worst |I(OUT)/I(XD) − 1| over the points where I(XD) lies between 8 and 70 µA. A sweep that misses either end of that range, or has fewer than 20 points in it, prints 100%. The row ratio in signoff/vic_mirror.toml limits it to 0.25%, a quarter of the gm row's 1%, because mismatch takes part of that budget (gm_mc is 0.270% in the README).

## Results

The extracted figures come from `signoff run signoff/vic_mirror.toml`, which ended in SIGNOFF PASS with DRC, LVS (73 devices and 8 ports) and extraction clean. The schematic figures come from `signoff sim signoff/vic_mirror.toml mirror --corner CORNER --schematic`.

| Corner | Ratio error, extracted (%) | Ratio error, schematic (%) | Points in range |
|---|---|---|---|
| tt (3.3 V, 27 °C) | 0.0103 | 0.0103 | 52 |
| slow (ss, 3.0 V, 125 °C, wcs) | 0.0344 | 0.0344 | 63 |
| slow_cold (ss, 3.0 V, −40 °C, wcs) | 0.0138 | 0.0138 | 50 |
| fast (ff, 3.6 V, 125 °C, bcs) | 0.0394 | 0.0504 | 56 |

- The table is of the cell with the shields around sd and od, the cascodes side by side 4 µm apart and the fill exclusion. Before these changes the extracted figures were the same to the fourth digit.
- With the former 1000 µm cascodes the extracted figures were 0.0061, 0.0461, 0.0055 and 0.0616%, and the error was largest at the 8 µA end, where I(OUT) ran a few nA short of I(XD) (scratch copies of the extracted runs: 5.2 nA at 7.8 µA and 8.0 nA at 70 µA at fast, 3.8 nA and 13.2 nA at slow).
- At fast the extracted figure is lower than the schematic's. The extraction splits every device into single-finger devices with their own junction areas and perimeters, and we did not trace which of these moves the offset.
- The extraction adds 3.22 pF of wiring capacitance (vic_mirror.wiring_fF), 3.08 pF before the shields. The nets of interest carry the loads below, and all of them are well above the estimates that the schematic used to carry.

| Net | Extracted (pF) | Former estimate (pF) |
|---|---|---|
| G | 0.88 | 0.040 |
| vc | 0.29 | 0.015 |
| sd | 0.36 | 0.030 |
| od | 0.35 | 0.030 |
| XD | 0.06 | 0.020 |
| OUT | 0.06 | 0.030 |

- Of the 0.88 pF on G, 0.57 pF goes to VDD. About 0.45 pF of that matches the gate area of MS, MO, xmr and xmd0 (5110 µm²) at the 87 aF/µm² that the extraction uses for poly over the well. The kit's Magic alias for poly includes the transistor types, so the gate area appears to be counted once more on top of the model's own gate capacitance. G couples 78.8 fF to sd and 78.6 fF to od, where the drain tracks cross the gate fingers (93.0 and 66.5 fF in the core before the drain lines were swapped in the second row). PDB couples 0.11 fF to sd and 0.08 fF to od. The core notes give every neighbour of sd and od in the core before and after.
- python3 -m artivo.rules build/gds/vic_mirror.gds reports rules PASS, with N+Activ at most 5.25 µm from a substrate tie and no wide-metal spacing violation.

## Not run

We ran no mismatch, noise, transient, AC or power-down bench on the drawn cell alone. No antenna or density rules were run, and no wire resistance was extracted. The cell's loads and its routing in the core reach the macro's rows through the extracted core in signoff/vic.toml.
