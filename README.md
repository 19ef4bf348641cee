# Artivo

Artivo is a linear voltage-to-current converter macro for the current-monitor output of a power-management chip, on IHP SG13G2 with the 3.3 V sg13_hv devices. It takes 0.1 to 1.1 V at VIN and sources VIN/R, 5 to 55 uA, into an output node held between 0.8 and 2.5 V, where R is a 20 kOhm rppd resistor. It runs from 3.0 to 3.6 V at -40 to 125 C, and PD powers it down.

The core is a current-feedback OTA (The Current-Feedback OTA, Sections 3 and 4): a CCII- forces VIN onto the resistor, a folded-cascode OTA drives the supply PMOS until the conveyor's buffer carries only its small bias, and a cascoded PMOS mirror copies the supply current to the output. The buffer's remaining current is copied to the output as well, so the loop's own error drops out of the transfer. The Artivo design notes in doc/ describe the circuit.

```
 VDD ─────────────┬─────────────────────────────┐
                  │ vic_mirror  MS ══ MO         │
 PD ─► vic_bias   │             │      │         │
                  │            MSC    MOC ────────┬──► IOUT
                  │  g ◄── vic_ota ◄── Z    │     │
 VIN ──► vic_ccii (CCII-) ── x ─┘     IOFS ───────┘
                       │
                  vic_rconv 20 kOhm ── RGND
```

## Pins

| Pin | Range | Function |
|---|---|---|
| VDD | 3.0 to 3.6 V | supply |
| VSS | 0 V | ground and substrate |
| RGND | 0 V | return of the conversion resistor, joined to VSS at the macro's edge |
| VIN | 0.1 to 1.1 V | input, no DC current |
| IOUT | 0.8 to 2.5 V | sources VIN/R into a held node with up to 5 pF |
| PD | 0 or VDD | high powers the macro down |

IOUT may be held only while VDD is up. With VDD at 0 V a held IOUT forward-biases the output PMOS drains into VDD.

## Results

The datasheet in doc/ holds the full table, the model beside the transistors, the curves and the known limits, and its table matches this one. Every figure below comes from `signoff run signoff/vic.toml` in `.ci/run` on a fresh clone of commit df77699 (build/signoff/vic/spec/values.csv), with the core (vic_ccii, vic_ota, vic_rconv, vic_mirror and Cg) drawn and extracted, and vic_bias simulated as a schematic beside it, over the corners tt (3.3 V, 27 C), slow (ss, 3.0 V, 125 C), slow_cold (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 125 C). The worst value over the corners and conditions is given.

| Row | Limit | Worst | Where |
|---|---|---|---|
| func_tt, error of full scale | 2 % | 0.0068 % | tt |
| func, error of full scale | 2 % | 0.049 % | fast |
| gm, slope error against 1/R | 1 % | 0.143 % | fast, IOUT at 2.5 V |
| gm_mc, 30 mismatch samples | 1 % | 0.329 % | fast, IOUT at 2.5 V |
| offset, mean and 3 sigma (reported only) | none | -128 to 145 nA | 145 nA at fast, IOUT at 0.8 V |
| thd at 100 kHz | -60 dBc | -62.7 dBc | slow |
| thd stretch | -70 dBc | -62.7 dBc, missed | slow |
| noise at 10 kHz | 80 nV/rtHz | 75.2 nV/rtHz | tt |
| noise stretch | 45 nV/rtHz | 75.2 nV/rtHz, missed | tt |
| pm, main loop | 55 deg | 58.0 deg | fast, VIN 1.1 V |
| buffer_pm, follower loop | 55 deg | 67.8 deg | fast, VIN 0.1 V |
| startup | 5 us | 1.02 us | slow_cold |
| wake, to 1% | 5 us | 2.50 us | slow |
| idd at VIN 0.6 V | 0.5 mA | 0.297 mA | tt |
| ipd | 1 uA | 0.030 uA | fast |
| model_thd, model against transistors | 3 dB | 1.235 dB | fast |

The configuration also holds our own aims: an overshoot of at most 20%, no reversed output and a recovery within 5 us, after PD, a 50 ns PD pulse, a supply ramp and an input step below range, and 10 dB of gain margin in both loops. The recoveries (4.03 us at most) and the gain margins (15.3 dB in the main loop and 11.2 dB in the follower loop at least) are met, and the output does not reverse below range or on the steps into and out of it. These are missed and listed in signoff/pending: the overshoots (1.24 after PD at VIN 1.0 V and 2.09 at VIN 0.1 V, 1.41 after a PD pulse, 1.97 after a supply ramp, 1.35 on VIN's return from below range), and the reversed output after PD (281 nA at VIN 1.0 V and 440 nA at VIN 0.1 V) and after a PD pulse (100 nA). Each drawn cell and the core pass their own configurations of kind analog (DRC, LVS and one row on the block alone), and the project's own LU.b and wide-metal checks (`make rules`) pass on every GDS. At the crossings of the ranges, run once outside CI with `make crossings` on the schematic, every limit holds (the crossings notes in doc/).

signoff/pending lists every row that is not met, and every part that is not built yet, with its reason.

## Set-up

The project needs `signoff`, the sign-off command installed on this machine (read `signoff help`), ngspice and KLayout with the IHP SG13G2 kit under PDK_ROOT, and Python 3 with numpy, scipy and the klayout module. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the macro at the typical corner (the drawn cells are built first, then the input staircase after a PD release):

    make tt

Pass the tests (the measurement package and the model):

    python3 -m pip install -e ".[test]" && make test

The Python model (artivo/model.py, described in the model notes) is built by the model bench of signoff/vic.toml at every corner. Its long records at tt, THD against frequency and amplitude, linearity and the noise spectrum, with transistor THD points beside them, are a make target of their own. `MODEL_RUN=FOLDER` takes the model bench's folder of an earlier sign-off in place of a new run:

    make records

Draw the datasheet figures in doc/ from the last `signoff run` in build/signoff/vic and the records in build/records. Each figure names the run that made it and whether the core was extracted, and a missing or unreadable run file stops the script with an error.

    python3 -m pip install -e ".[plots]" && make plots

`python3 -m artivo.plots FOLDER...` reads the --out folders of `signoff sim` runs in its place, and looks up every bench in every folder given.

CI runs `.ci/run`, which installs what it uses, runs `make test`, builds every GDS (`make layout`), runs the rule checks (`make rules`), then `signoff run` on every configuration in signoff/ side by side (`make -j 6 signoff`), and prints signoff/pending. It took 10 minutes on this machine (8 cores) for commit df77699. `make blocks` and `make crossings` run the block benches outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, with vic_core (the drawn core) and vic above them |
| layout/ | one KLayout script a drawn cell, from the kit's PCells, the core's script, and the picture of the core |
| benches/ | one ngspice deck a row, the loop and model benches' scripts, the records script, block benches in blocks/, and the block and crossing configuration |
| artivo/ | coherent-sampling THD, Tian loop-gain extraction, the converter's model, the datasheet plots, ngspice data readers and the LU.b and wide-metal rule checks |
| tests/ | pytest tests of artivo, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the macro's configuration, one configuration a drawn cell, the locked limits and the pending list |
| doc/ | datasheet and its plots, design notes, model notes and records, noise notes, crossings, the design review table, the design failures and notes per block |
