# Conversion resistor (vic_rconv)

The conversion resistor sits between the conveyor's x node (TOP) and RGND (BOT) and sets the transfer of the macro. It is eight equal rppd segments in series, each 2 µm wide and 19.08 µm long with no bend, about 2.5 kΩ at typ. One dummy segment stands at each end of the row with all its terminals on VSS. The body terminal of every segment is VSS. The cell carries at most 62 µA, well inside the 1.2 mA/µm that SG13G2 Process Specification, Section 2.8 allows for rppd, and the 2 µm width is the one that section recommends for precision resistors.

## Ports

| Pin | Where | Function |
|---|---|---|
| TOP | Metal1 pad on the top head of segment 1, 5.25 to 7.21 by 21.85 to 23.11 µm | resistor node x |
| BOT | Metal1 pad on the top head of segment 8, 26.25 to 28.21 by 21.85 to 23.11 µm | return to RGND |
| VSS | Metal1 tie ring, 1 µm wide | substrate, dummies, segment bodies |

## Drawing

layout/vic_rconv.py draws the cell from the kit's PCells (library SG13_dev), and `make layout` runs it to write build/gds/vic_rconv.gds. It reads the segment's w, l and b from xr1 in cells/vic_rconv.spice, and the column pitch is w plus 1 µm.

- Ten columns at a 3.0 µm pitch (1.0 µm of poly space), all instances of one rppd PCell variant in the same orientation. Columns 0 and 9 are the dummies, and columns 1 to 8 are the segments in series order.
- Metal1 straps join the contact heads of neighbouring columns, at the bottom for 1-2, 3-4, 5-6 and 7-8 and at the top for 2-3, 4-5 and 6-7. TOP and BOT therefore both leave at the top edge of the array. No metal crosses a resistor body.
- Both heads of each dummy are strapped to the tie ring.
- The tie ring is four ptap1 bars, 1 µm wide and 1 µm outside the array's bounding box, with a closed Metal1 ring over them. The side bars stop 0.4 µm short of the top and bottom bars. At 0.3 µm the pSD that ptap1 draws 0.03 µm beyond its Activ left a 0.24 µm notch at the corners, which fails pSD.b (0.31 µm, SG13G2 Layout Rules, Section 5.10).
- The cell holds no N+ area, so LU.b (SG13G2 Layout Rules, Section 7.2.2) has nothing to measure. No point of the array is more than about 11 µm from the ring.
- The ring is closed, so the core must reach TOP and BOT from Metal2 through Via1. The heads of TOP and BOT grow upwards into pads of 1.96 µm by 1.26 µm of Metal1, 0.22 µm short of the ring (M1.e). The core lands a current group and a separate sense tap on TOP, and a wide return on BOT (core notes).
- One rectangle, the array's bounding box grown by 1 µm, lies on GatPoly:nofill (5/23) and on NoMetFiller (160/0), so the chip's fill stays off the resistor. The core notes give the reason for these two layers.

The cell is 33.46 µm by 24.36 µm (815.1 µm²), with its origin at the lower left corner of the ring's pSD.

## Bench

benches/blocks/rconv.sp holds BOT at 0 V through a 0 V source and drives TOP.

- R is dV/dI between 0.1 and 1.1 V at TOP, with the current read in the source at BOT, so any leakage from the body to VSS stays out of it.
- C at TOP comes from an AC run at 1 MHz with BOT still held, as the imaginary part of the TOP current divided by ω. With BOT grounded, TOP carries its lumped capacitance plus about a third of the distributed one, which is the load the conveyor sees at x. At 1 MHz the phase at TOP is about 0.1°, and in a scratch run of the extracted netlist at tt the figure was the same to 0.01 fF at 100 kHz and at 10 MHz.

The row r in signoff/vic_rconv.toml limits R to 18.2 to 22.6 kΩ at every corner. These are the schematic's extremes (18.37 kΩ at fast, 22.40 kΩ at slow) widened by 1%. The capacitance is printed and not limited.

## Results

The extracted figures come from `signoff run signoff/vic_rconv.toml`, which ended in SIGNOFF PASS with DRC, LVS and extraction clean. The schematic figures come from `signoff sim signoff/vic_rconv.toml rconv --corner CORNER --schematic`.

| Corner | R extracted (kΩ) | R schematic (kΩ) | C at TOP extracted (fF) | C at TOP schematic (fF) |
|---|---|---|---|---|
| tt (3.3 V, 27 °C) | 20.005 | 20.005 | 15.16 | 12.59 |
| slow (ss, wcs, 125 °C) | 22.396 | 22.396 | 15.16 | 12.59 |
| slow_cold (ss, wcs, −40 °C) | 21.787 | 21.787 | 15.16 | 12.59 |
| fast (ff, bcs, 125 °C) | 18.370 | 18.370 | 15.16 | 12.59 |

- R is the same on both netlists, because Magic writes every segment back as rppd with l = 19.08 µm, w = 2 µm and b = 0, and the extraction holds capacitance only.
- The 12.59 fF of the schematic is the rppd model's own body capacitance, which does not move with the cap corner. The wiring adds 2.6 fF at TOP, 0.3 fF of it from the terminal pad.
- The extraction's wiring figure is 54.8 fF, but about 46 fF of that lies on ten floating nodes, one for each resistor body, which Magic extracts as nets of their own. They couple to the heads by 0.08 fF each, so they hardly enter the simulation. The body's capacitance reaches the terminals through the model instead.
- LVS merges the eight segments into one resistor and drops the shorted dummies, and it does not compare resistor bodies. A lost or added segment would pass LVS, and the row r is what catches it. One segment fewer puts tt at 17.5 kΩ, and one more puts slow at 25.2 kΩ.

## Not run

We ran no mismatch, noise, self-heating (the model's sw_et is 0) or crossing corners on this cell, and no antenna or density rules. Wire resistance was not extracted on the cell alone. By the Metal1 sheet resistance of SG13G2 Process Specification, Section 2.13, each strap adds about 1 Ω, so the seven straps add about 0.04% to R, which is an estimate and not a run. The resistance of the wiring to TOP and BOT in the core comes from one extraction with resistance, in the core notes.
