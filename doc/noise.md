# Noise at 10 kHz

The noise row asks for at most 80 nV/rtHz at 10 kHz, input at 0.6 V, on the schematic at tt. The first landing gave 113.9 nV/rtHz. The row was met at 75.6 nV/rtHz on the schematic at step 6 below (`signoff sim signoff/vic.toml noise --corner tt`, before the core was drawn). On commit 2734919 it reads 75.5 nV/rtHz on the schematic (`signoff sim signoff/vic.toml noise --corner tt --schematic`) and 75.5 nV/rtHz on the extracted core (noise row of `.ci/run` on commit ba5a937).

## Where the noise comes from

At the output, IOUT = VIN/R + (I(MO) - I(MS)) + (pedestal on sd - pedestal on od) + the copy's error. The noise of g, of the OTA, of Iref and of the Z copy therefore cancels, while MS, MO, their source resistors, each pedestal sink, the follower diode and its copy to IOUT add their whole drain noise. The conveyor's input noise and the resistor's own noise add as an input voltage.

The breakdown below comes from ngspice's per-device listing at one frequency (`noise v(sense) vin lin 1 10k 10k 1`, then `print all` in the noise plot), input-referred through R = 20 kOhm, on the netlists of step 6 below. Devices of one group are added as a root sum of squares. The listing's groups add to 79.4 nV/rtHz against the total of 75.6, so the split is a guide, not an exact budget.

| Group | nV/rtHz | of it flicker |
|---|---|---|
| MS, eight units | 33.2 | 11.8 |
| MO, eight units | 33.2 | 11.8 |
| MS source resistors | 32.6 | |
| MO source resistors | 32.6 | |
| conveyor load xm3 | 20.2 | 18.1 |
| conveyor load xm4 | 20.1 | 18.0 |
| conversion resistor | 18.7 | |
| conveyor pair xm1, xm2 (each) | 15.1 | 9.4 |
| follower diode xmpd and copy xmpo (each) | 7.3 | 5.2 |
| their 50 kOhm source resistors (each) | 7.1 | |
| pedestal sinks with their resistors (each side) | 6.8 | |

## Attempts

Each step below was a run of the same noise deck at tt on the schematic; the loop, THD and large-signal benches were run at the four corners after the steps that were kept.

| Step | Change | Noise (nV/rtHz) | Kept |
|---|---|---|---|
| 0 | first landing | 113.9 | |
| 1 | pedestals removed | 104.7 | no, see step 6 |
| 2 | conveyor pair 96u/2u, loads and gain device 16u/8u | 87.0 | no: the follower loop kept 4.5 deg of margin |
| 3 | follower diode and copies on 75 kOhm source resistors | 78.5 | at 50 kOhm |
| 4 | MS and MO units on 10.8 kOhm source resistors (1.35 kOhm a side) | 67.3 | yes |
| 5 | loads and gain device back to 8u/4u, pair tail 24 uA, Miller capacitor 0.94 pF, for the follower loop | 72.0 | yes |
| 6 | two pedestal units a side restored, for THD at slow (-51.7 dBc without them) | 75.6 | yes |

Loads of 12u/6u would save about 2.5 nV/rtHz but leave the follower loop 44.7 deg at fast (step 5 gives 60.7 deg or more). The 45 nV/rtHz stretch goal stays out of reach: the MS and MO units with their resistors alone give about 66 nV/rtHz at the overdrive and the drop that 0.5 V of output headroom allows.
