# vic_bias

vic_bias is a cascoded beta multiplier on rppd that sources three equal bias currents of 4 µA (tt) into the diode-connected NMOS of the CCII, the OTA and the output mirror. A latched start-up kicks it out of its zero-current state and is cut once the core runs. PD high stops every branch and clamps every bias net to its rail. All devices are sg13_hv_nmos and sg13_hv_pmos, the resistor is rppd and the two start-up capacitors are cap_cmim. The cell is a schematic with estimated wire loads (5 to 20 fF of cparasitic on every internal net).

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | ground | 0 V |
| PD | input | high powers the cell down, CMOS level of VDD, static |
| PDB | output | inverse of PD, drives the power-down clamps of the other blocks (1 pF) |
| IB_CCII | output | 4 µA (tt) sourced into the consumer's NMOS diode (w = 2 µm, l = 4 µm) |
| IB_OTA | output | as IB_CCII |
| IB_MIR | output | as IB_CCII |

## Operation

The core has two branches. xm1 is the unit NMOS (w = 5 µm, l = 2 µm) and xm2 is four units with about 23 kΩ of rppd (two segments, w = 1 µm, l = 43 µm) in its source, so K = 4. The PMOS mirror units (w = 4 µm, l = 4 µm) carry the same current in both branches. Both mirrors are cascoded in wide-swing style: ng is taken from the drain of xm1c and pg from the drain of xm4c. The cascode gates come from two 2 µA branches. nc is a weak NMOS diode fed from pg, and pc is a weak PMOS diode fed from ng. We set them so that xm1 keeps at least 0.3 V across it and the PMOS mirror at least 0.55 V at 3.0 V, at every corner we ran.

Each output is a 1:1 copy of the PMOS unit with its own cascode on pc, so the pin voltage of the consumer (0.97 to 1.17 V) does not reach the copy. The supply moves each output by 0.11% at most between 3.0 and 3.6 V.

The current follows the usual constant-gm law, so it tracks mobility and the resistor. It is 4.02 µA at tt, 3.07 µA at slow_cold and up to 6.09 µA at ss, 125 °C with bcs resistance. The consumers must accept this range. The cell draws 24.3 µA at tt, outputs included: 8 µA in the core, 4 µA for the cascode gates and 12 µA for the outputs.

### Start-up

The start-up is a latch around the node sx. While sx is high, three weak NMOS (w = 0.5 µm, l = 4 µm) pull current from pg into ng, from pg into nc and from pc into ng, so every gate of the core moves towards its running value at once. A detector of two NMOS in series, gated by nc and ng, pulls sx low once both are up. The inverter from sx to sy then turns off the keeper on sx (four minimum PMOS in series), and the latch stays there. In the running state sx sits at 0 V, sy at VDD and the kick devices at a gate-source voltage of −0.7 V or less, so the start-up draws and injects nothing but leakage.

On a supply ramp nothing drives sx while the core is at zero current. A 150 fF cap_cmim from VDD to sx and another from sy to VSS set the latch to the kicking state as the supply rises. During power-down a PMOS gated by PDB holds sx at VDD, so the latch is armed for the release, while NMOS switches gated by PDB open the kick paths.

### Power-down

The PD inverter (PMOS w = 4 µm, NMOS w = 2 µm, l = 0.5 µm) drives PDB into 1 pF with a fall of 4.9 ns and a rise of 6.1 ns at tt, 90% to 10% of the supply, and 4.3 to 8.6 ns at the four crossings (the bias block bench in a scratch copy with the two edges measured, schematic, commit 2734919). With PD high, PMOS clamps hold pg and pc at VDD, NMOS clamps hold ng and nc at VSS, and an NMOS on each output pin holds it at VSS. Every branch, the start-up included, is then off. Releasing PD clamps nothing and enables the kick, which restarts the core from the armed latch.

## Results

The table below was made with the first version of this bench, a deck that loaded its own models, run with ngspice-45 at each corner and with `tramp` at 1 µs or 100 µs. The bench is now benches/blocks/bias.sp, which takes its corner from `signoff sim benches/blocks.toml bias --corner C` (`make blocks` runs it at tt, `make crossings` at the crossings); the cell has not changed since. Each run ramps VDD from 0 V with PD low, asserts PD 19 µs after the ramp, releases it 20 µs later, and finally moves the supply to 3.0 V and then to 3.6 V. The currents and IDD are taken just before the supply moves. The start-up time counts from the start of the ramp to the last sample at which any output is outside 2% of its own running value or below 1 µA. The wake time is the same figure counted from PD falling. IPD is the mean supply current over the last 10 µs of power-down.

| Corner | Process, VDD, T, passives | Each IB (µA) | IDD (µA) | Start, 1 µs ramp (µs) | Start, 100 µs ramp (µs) | Wake (µs) | IPD (nA) | Line (%) |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 3.3 V, 27 °C, typ | 4.022 | 24.3 | 1.05 | 45.6 | 0.10 | 0.06 | 0.07 |
| slow | ss, 3.0 V, 125 °C, wcs | 4.455 | 26.8 | 0.99 | 55.5 | 0.27 | 0.29 | 0.04 |
| slow_cold | ss, 3.0 V, −40 °C, wcs | 3.075 | 18.6 | 0.97 | 48.8 | 0.14 | 0.04 | 0.10 |
| fast | ff, 3.6 V, 125 °C, bcs | 5.793 | 34.9 | 1.04 | 46.5 | 0.16 | 1.40 | 0.04 |
| ss, cold, bcs R | ss, 3.0 V, −40 °C, res bcs, cap wcs | 4.196 | 25.4 | 0.97 | 52.1 | 0.19 | 0.04 | 0.08 |
| ss, hot, bcs R | ss, 3.0 V, 125 °C, res bcs, cap wcs | 6.087 | 36.6 | 0.99 | 61.6 | 0.27 | 0.29 | 0.03 |
| ff, 3.0 V | ff, 3.0 V, 125 °C, bcs | 5.791 | 34.8 | 0.96 | 55.8 | 0.24 | 1.08 | 0.04 |
| ff, cold | ff, 3.6 V, −40 °C, bcs | 3.991 | 24.3 | 1.06 | 39.3 | 0.15 | 0.09 | 0.11 |

The three outputs agree to the printed digits, since these runs have no mismatch. The wake time is the larger of the two runs. The 1 µs start-up figures sit at the end of the ramp because each output is within 2% as soon as VDD passes about 2.9 V. On the 100 µs ramp the outputs settle by 62 µs, well before the ramp ends. During power-down every pin stays below 1 µV. Copies of the deck with extra measurements gave the rest of this paragraph and the headroom figures above. The clamped nets sit at their rails (checked at fast and slow_cold). The largest overshoot is 6% after a ramp and 15% after a wake (ff, cold). The wake draws up to 0.9 mA during the PDB edge, while PDB charges its 1 pF.

We also ran these checks outside the bench:

- Eight fixed-seed mismatch samples (MOS mismatch only, seeds 1 to 8) at tt and slow_cold with the 1 µs ramp. Every sample started within 1.06 µs and woke within 0.17 µs. The outputs spread from 3.78 to 4.32 µA at tt, and the three outputs of one sample differ by 1.1% at most.
- A 1 ms supply ramp at tt, slow, slow_cold and fast. The cell started in every case.
- The same bench with both kick enables tied to VSS, at tt, slow, slow_cold and fast. The cell stays at zero current after every wake, and it does not start from the ramp at tt and slow_cold. At slow and fast it did start from the ramp without the kick (after 12 µs and 2.5 µs), so the wake is the stronger test of the start-up.
- A DC check of the detector against the keeper with nc 0.35 V above ng. The latch trips at ng = 0.67 V (ss, −40 °C, 3.0 V), 0.60 V (ff, −40 °C), 0.57 V (tt) and 0.40 to 0.47 V hot, which is at least 160 mV below the running ng at the same corner.

Not run: resistor and capacitor mismatch, a supply ramp with PD high, and any extracted netlist (the cell stays a schematic).

## Design failures

**Cascode lock-up with a single kick.** The first draft kicked only from pg into ng, and its detector watched ng alone. At slow_cold the 1 µs ramp took 6.6 µs and the wake 0.9 µs. ng rose on gate capacitance while nc was still low, so xm1c and xm2c carried nothing. The detector tripped on ng, and the core then crept up on the subthreshold current of xm5. We added a kick into nc and put a second detector device, gated by nc, in series. The start-up fell to 1.05 µs.

**Wake overshoot.** With kick devices of w = 1 µm and l = 2 µm the outputs overshot to 2.6 times their final value on a wake at slow_cold (8.1 µA against 3.07 µA). We weakened them to w = 0.5 µm and l = 4 µm. After the changes below the largest overshoot is 15%.

**Detector too close to the running point.** The DC check showed the latch tripping at ng = 0.75 V at ss, −40 °C, against a running ng of 0.83 V, even with nc held 1.4 V above ng. A mismatch draw or a lower nc could have left the detector fighting a keeper that never turns off, with the kick still partly on. We replaced the keeper (w = 0.3 µm, l = 10 µm) by four such devices in series and doubled both detector devices. The trip point is now 0.67 V there with nc only 0.35 V above ng.

**Slow wake after that fix.** With the later trip the wake at slow_cold grew to 0.69 µs. The kick now lifted ng and nc quickly, but pc stayed near VDD, because xm6 at a low ng charges the large pc net slowly and the PMOS cascodes stayed off. We added the third kick path from pc into ng, with its own enable. The wake at slow_cold fell to 0.14 µs.

**Initial operating point in the bench.** At −40 °C the operating point at VDD = 0 V failed (singular matrix at sy), and ngspice fell back to a transient operating point with warnings. Every node starts at 0 V with the supply, so the transient now uses `uic`, and the runs are free of warnings.
