# Artivo design notes

Artivo sources VIN/R into an output held between 0.8 and 2.5 V, with R a 20 kOhm rppd resistor. The core is a current-feedback OTA (The Current-Feedback OTA, Sections 3 and 4): a CCII- forces VIN onto the resistor, and a loop adjusts the supply PMOS MS until the conveyor's buffer carries only a small fixed current Iref. A cascoded PMOS mirror copies I(MS) to the output, and a copy of the buffer's own current is added there, so the loop's error drops out of the transfer. Unless a figure names another run, it comes from `signoff run signoff/vic.toml` with the core drawn and extracted (vic_bias stays a schematic), over the four corners.

```
 VDD ──────────────┬──────────────────────────────────────┐
                   │ vic_mirror                           │
 PD ─► vic_bias    │  MS ══ MO   (8 + 8 units, 10.8 kOhm each in the source)
       IB_CCII     │  │sd     │od  (two-unit pedestals)   │
       IB_OTA      │  MSC    MOC ──────────┬─────────────────► IOUT
       IB_MIR      │  │  g ◄── vic_ota ◄─┐ │                (0.8-2.5 V, 5 pF)
                   │  x    (floor on g)  Z │
 VIN ──► Y ┌────────────┐ XF ─── x        │ │
           │  vic_ccii  ├──────────────────┘ │
           │  CCII-     ├ Z ──────────────────┘
           │            ├ IOFS ──────────────► IOUT
           └────────────┘ XS ◄── x
                       x ── vic_rconv 20 kOhm ── RGND
```

## Operation

- MS supplies the resistor node x through its cascode MSC. In vic_ccii a PMOS pair compares VIN with x and, through a gain stage, drives the gate of an NMOS follower whose source is x. The follower's current returns through the resistor, so no device at x sinks a standing current.
- The follower's drain current is copied twice by a PMOS diode and two copies, each on a 50 kOhm source resistor: once to Z, where it is compared with Iref (2 uA, half a bias unit), and once to IOUT.
- Z carries Rz (51 kOhm) in series with Cz (13 pF) to VSS. vic_ota is a degenerated folded cascode, non-inverting from Z to g, whose output drives the gate bus of MS and MO (about 14 pF) and Cg (4.7 pF to VDD, in the core). When MS supplies too little, the follower current rises, Z falls, g falls and MS opens.
- Each drain node of MS and MO carries a pedestal of two bias units (8 uA at tt). I(MS) is then VIN/R - Iref + 8 uA.
- The output is I(MO) less its pedestal plus the copy of the follower current: I(MOC) + I(copy) = I(MS) - 8 uA + I(follower) = I(R). Whatever current the loop leaves in the follower is added back at the output.

## Blocks

| Cell | Contents | Ports |
|---|---|---|
| vic_bias | cascoded beta multiplier on rppd, latched start-up, PD inverter, PD clamps | VDD VSS PD PDB IB_CCII IB_OTA IB_MIR |
| vic_ccii | PMOS pair, gain stage, NMOS follower at X, overshoot pull-down with its copies to Z and IOUT, degenerated copies of the follower current, Iref | VDD VSS Y XF XS Z IOFS IB PD PDB |
| vic_ota | degenerated folded cascode, Z reference, Rz and Cz, window clamp on the Cz node | VDD VSS INP OUT IB PD PDB |
| vic_rconv | 20 kOhm rppd, eight 2.5 kOhm segments with end dummies | TOP BOT VSS |
| vic_mirror | MS and MO as 8 degenerated unit instances each, cascodes, cascode bias from a replica of MS, pedestal sinks, floor on I(MS) and on the cascode gate | VDD VSS G XD OUT IB PD PDB |
| vic_core | the four drawn cells and Cg, each loop node brought out as a port pair | VDD VSS VIN IOUT RGND GO GM XN XS PD PDB IB_CCII IB_OTA IB_MIR |
| vic_open, vic | vic_bias beside vic_core; vic joins GO to GM (net g) and XN to XS (net x) | VDD VSS VIN IOUT PD RGND |

Every IB output of vic_bias sources 4 uA at tt (3.1 to 6.1 uA over the corners and crossings, from the bias cell's block bench on the schematic, in its notes) into a diode-connected sg13_hv_nmos of w = 2 um and l = 4 um in the consumer.

## Noise

The noise row is met at 75.2 nV/rtHz on the extracted core (noise row of `.ci/run` on commit df77699) and at 75.5 nV/rtHz on the schematic (`signoff sim signoff/vic.toml noise --corner tt --schematic` on commit 2734919). The noise notes give the breakdown and each attempt. In short:

- Every MS and MO unit has its own 10.8 kOhm source resistor. For the 92 mV it drops at 68 uA (the eight units' 1.35 kOhm in parallel times the current at ss, 125 C, low resistance), it lowers the mirror's noise more than the same headroom spent on overdrive, because its voltage grows with I rather than with sqrt(I). It also divides the units' own mismatch and flicker by 1 + gm*Rs.
- The follower diode and its copy to IOUT, whose noise reaches the output whole, sit on 50 kOhm source resistors. A cascode did not fit under IOUT at 2.5 V, VDD 3.0 V.
- The conveyor's pair (96u/2u at 24 uA a side) and loads (8u/4u) are larger and carry more current than in the first landing. Larger loads put the first stage's mirror pole under the follower loop's crossover.

## Loop

The loop has two integrators, Cz on Z and the gate bus with Cg on g, and one zero from Rz near 0.24 MHz. The OTA's transconductance is about 9 uS at tt. The source resistors cap gm(MS) near 1/1.35 kOhm at high current, which narrows its spread over VIN and the corners. On the schematic before Cg (the loop bench through `signoff sim` at the four corners) the crossover lay between 0.66 and 1.73 MHz over VIN and the corners; Cg lowers it. The non-dominant poles are the follower loop at x (its crossover at 10.6 to 18.8 MHz in the same runs), the follower drain and Z-copy nodes, and the folding nodes of the OTA.

Cg was added once the core was drawn. The extracted conveyor cost the main loop about 4 deg at fast, VIN 1.1 V (54.7 deg against 59.5 on the schematic). Raising Rz moved the crossover up with the zero and lost margin, and a third Cz would have grown the OTA cell. Cg cost about 2 dB of THD at slow when it was added. With 4.7 pF on g the extracted margin is 58.0 deg at fast, VIN 1.1 V, and THD at slow is -62.7 dBc (pm and thd rows of `.ci/run` on commit df77699).

The follower loop is a two-stage amplifier around the NMOS follower, compensated by a 1.2 pF Miller capacitor with a 10.9 kOhm nulling resistor. Its closed-loop lag sits inside the main loop, so its margin was bought with phase, not with a cut in its gain. With the first landing's 31 kOhm nulling resistor the zero sat near 9 MHz, the loop's gain above it was set by the gain stage against the load on o2, and the crossover rose into the poles at o2, o1 and x. On the drawn core that left 51.0 deg and 4.4 dB of gain margin at ff, 3.6 V, -40 C (design failures). The gain stage now runs at 48 uA in two units of the load's size, the pair's tail at 48 uA, and the nulling resistor sits near 1/gm of the gain stage. The crossover at that crossing is 19.4 MHz and the phase reaches -180 deg at 73 MHz. The extra current, 60 uA, costs no noise, because the follower's own noise cancels in the loop. The conveyor notes give the attempts.

At the bottom of the THD swing the pedestals keep I(MS) at VIN/R - Iref + 8 uA, about 10.5 uA at VIN 0.1 V (review row C3). Without them the loop had no gain at 200 kHz there, the follower carried the harmonics of g, and the copy's lag let them reach the output (-51.7 dBc at slow, thd bench on the schematic).

## Large signals

A double integrator with a zero is only conditionally stable, and the follower can only source current. Six additions keep large steps, start-up, wake-up and inputs below range in hand.

- A window clamp holds zz, the Cz node behind Rz, between about 0.1 V below and 0.27 V above the OTA's reference, so Cz cannot wind up while g slews. The OTA's input itself is left free, so the OTA slews g down at its full 16 uA tail. Rising, g moves with at most about 6 uA, because Z can only rise by Rz times the current into it, so a recovery after MS overshoots rests on the pull-down below. PD pulls the lower clamp's gate to VSS, and a 1 uA bias brings it back within about 0.1 us of the bias start. With the first landing's 0.125 uA it took 0.8 us on the extracted core, zz sat near 0 V meanwhile, and the OTA drove g 80 mV past its final level after a wake at VIN 0.1 V (design failures).
- An NMOS pull-down at x (xmx2), gated by the pair's first-stage output through a diode, conducts when x overshoots VIN. Its current is mirrored into Z with the sign of a follower current that has been cut off, so Z recovers as fast as x overshoots, and a second copy takes the same current out of IOUT, so the output stays near VIN/R during an overshoot at the upper part of the range. Its diode sits on ks, which follows x, so at VIN 0.1 V the pull-down hardly conducts and does not hold the output. In normal operation it carries 13 nA at tt and 0.6 uA at fast, VIN 1.1 V (operating point of the schematic), and its copy does not match it exactly, which the model bench samples at eleven input points.
- A clamp pulls g down once it rises above r1, the gate of a replica of MS at a small current, and a second one holds the cascode gate below r1. After PD, g and the cascode gate therefore drop from VDD as soon as the bias is up. By the reviewer's estimate on the kit's models (review row C3), the G clamp leaks up to about 2 uA into g at VIN 0.1 V and 125 C, and its floor, where the clamp's current equals the OTA's pull-up, leaves I(MS) at 2.2 to 5.8 uA, below the 10.5 uA that the pedestals give in range.
- The follower's current is limited to about 18 uA by its degenerated diode (a wake transient of the schematic at slow_cold). During a wake it saturates there until MS takes over.
- Below the input range MS falls under its pedestal, and sd and od collapse to about 0.2 V. A small PMOS gated by sd (xmvu) then lifts the cascode gate to the xmcv clamp near r1, so MOC stays off with IOUT at 2.5 V and cannot carry current back from the output into the pedestal on od.
- A clamp in the conveyor (xmlc, with its level device xmls and xmlr, a replica of the follower) holds the follower's gate o2 near its threshold. With VIN below x the amplifier would pull o2 down to about 0.2 V, and on VIN's return the follower would come back late and overshoot x. Below range the follower now keeps 0.12 uA (slow_cold) to 1.16 uA (fast, IOUT at 0.8 V) flowing into x, which its copy adds to IOUT, so the output rests slightly positive at VIN 0 V (the below bench's average over its last 5 us at 0 V, in its run logs of `.ci/run` on commit df77699, extracted).

The output cascodes are 500 um wide. Their drain junctions sit in the n-well on VDD, and at 1000 um a 1 us supply ramp pushed about 12 uA into IOUT through them before the bias was up (transient of the schematic at slow_cold with ammeters in a scratch copy of the cells). At slow, VIN 1.1 V and IOUT 2.5 V, MOC keeps 32 mV and an MO unit 29 mV of saturation margin (operating point of the schematic in a scratch deck).

The results against our own aims (20% overshoot, no reversal, 5 us recovery), from the wake, pulse, ramp and below benches at the four corners of `signoff run signoff/vic.toml` in `.ci/run` on commit df77699, extracted:

| Case | Recovery | Peak over final | Reversed output |
|---|---|---|---|
| PD release, VIN 1.0 V | 1.80 to 2.50 us | 1.19 to 1.24 | 84 to 281 nA |
| PD release, VIN 0.1 V | 2.13 to 2.74 us | 1.47 to 2.09 | 149 to 440 nA |
| 50 ns PD pulse, VIN 0.6 V, IOUT 1.6 V | 1.67 to 2.81 us | 1.28 to 1.41 | 0 to 100 nA |
| 1 us supply ramp, VIN 0.1 and 1.0 V, IOUT 2.5 V | 2.69 to 3.40 us | 1.34 to 1.97 | not measured |
| VIN 0.1 to 0 to 0.1 V, IOUT 0.8 and 2.5 V | 2.81 to 4.03 us | 1.29 to 1.35 | none |

Every peak misses our aim of 1.2, and the reversals after PD and after a PD pulse miss our aim of none. All of them stay on the pending list. After PD at VIN 1.0 V the peak is the loop's own overshoot, as MS takes over from the saturated follower while g still slews. At VIN 0.1 V the follower overshoots x when the bias starts. The reversals come as the follower starts after PD, when its drain nd falls by more than 1 V in about 5 ns and couples through the copy's gate into IOUT. After a supply ramp the worst figure (slow_cold, VIN 0.1 V) is a spike of about 10 ns near the ramp's end, when the bias comes up and the follower overshoots x as it did on VIN's return from below range. The same spike is in the core as drawn before the changes above (10.5 uA in a 2 ns-step rerun of the ramp bench on its extraction from `.ci/run` on commit 329cc05, slow_cold), where the cascodes' displacement current had hidden it at the 10 ns step of the bench. At VIN 1.0 V the ramp ends in the same overshoot as a wake.

On VIN's return from below range the follower carries the output at once, through its copy, until g has slewed down and sd and od have charged back to their running level, about 2 us later. There MOC starts to conduct while the follower's copy still carries most of the current, and IOUT spikes for about 30 ns (a transient of the extracted core at slow_cold). The below bench on a scratch copy of the schematic gives 1.13 to 1.20 for the same peak. Three attempts, none taken:

- A higher floor on I(MS), with the floor replica's current raised 24 times so that MS stays above its pedestal below range, brought the peak to 1.05 at tt and 1.02 at slow but left 1.37 at slow_cold (raised 16 times: 1.26 to 1.34). The floor clamp's leakage into g at the bottom of the THD swing then cost the thd row, with -50.9 dBc at slow (-56.1 dBc at 16 times; schematic, IOUT 2.5 V for the peaks).
- Diode-connected PMOS keepers from VDD on sd and od (w = 4 um, l = 2 um) hold both nodes near 1.9 V below range at slow, so they recharge faster on the return. In the below bench's extracted netlist from `.ci/run` on commit ba5a937, with the two devices added to it, the peak was 1.17 to 1.29 (tt and slow_cold worst) and the recovery 2.4 to 3.0 us, at one output level a corner.
- The same keepers 16 um wide gave 1.12 to 1.31 in the same runs, and THD at slow fell from -65.7 to -65.2 dBc (schematic). The spike at the hand-over remains in both, because g still slews down while the mirror is cut off and the follower's copy lags when MOC starts to conduct.

Attempts on the peaks, each on the schematic in a scratch copy of the cells unless marked, with the wake and ramp benches at tt and slow_cold unless marked:

| Change | wake_peak | startup_peak | Other rows | Taken |
|---|---|---|---|---|
| Clamps moved to the Cz node, pull-down current taken out of IOUT, floor on I(MS) (review row L2) | 1.20 to 1.35 (extracted, four corners), from peaks of 180 and 220 uA over about 50 uA in the first cut | | | yes |
| Cascode n-wells tied to their sources | 1.37 (slow_cold) | 2.43 to 2.86 | below range IOUT sinks 6.4 uA through MOC's drain junction, forward biased into od | no |
| Cascodes at 500 um | | 1.26, 1.25 from 2.13, 2.14 | gm at slow, IOUT 2.5 V: 0.043 from 0.032 % | yes |
| Lower Cz clamp tightened (xmcl four times wider) | 1.33, 1.61 from 1.24, 1.24 | | | no |
| Pull-down xmx2 twice as wide | 1.25, 1.24 | | | no |
| Cg 9.6 pF | 1.20, 1.19 | | THD at slow -64.2 from -65.7 dBc | no |
| Cg 12.2 pF | 1.19, 1.17 (1.15 to 1.19 at four corners) | 1.20, 1.18 | THD at slow -63.6 dBc; pm at fast, VIN 0.1 V, 57.7 from 60.7 deg | no |
| Cg 15 pF, Rz 25% longer | 1.185, 1.175 | 1.19 (tt) | THD at slow -63.5 dBc; pm at fast, VIN 0.1 and 1.1 V, 62.1 deg or more | no |

Larger capacitance on g meets both aims on the schematic, but it costs 2.2 dB of THD at slow, the main figure, where the extracted core has 2.7 dB of margin (`.ci/run` on commit df77699), and 6900 um2 of capacitor. Raising Rz with it restores the margin but gives part of the peak back. We keep Cg at 4.7 pF.

## Offset

The untrimmed output offset, the mean and 3 sigma of 30 samples, lies within -128 and 145 nA over the corners and output levels, and 3 sigma is 128 nA at tt (offset row, extracted, `.ci/run` on commit df77699). Mismatch runs with only one group of devices drawn (20 samples at tt, VIN 0.1 to 1.1 V, IOUT 1.6 V, in a scratch deck, on the circuit before the conveyor's faster gain stage) give a standard deviation of 61 nA for the conveyor's pair, loads and gain stage, 17 nA for the MS and MO units with their resistors, 14 nA for the pedestals and 12 nA for the follower copies, against 57 nA for everything. The conveyor's input offset, about 1.2 mV, is therefore the main source. Larger loads would take it down, but they cost the follower loop its margin (noise attempts, step 2), so we left it.

## Power-down

PD high cuts every branch once fl has discharged. The bias cell clamps its gates and pulls each IB pin to VSS, the OTA pulls g to VDD (MS and MO off) and Z to VSS, the floor clamps are switched off, and every cascode gate is clamped to its rail. fl floats in power-down, because xmlp is off and only the diode stack xmls and xmlr, in weak inversion, discharges it. xmlc therefore keeps conducting from VDD into o2, which xsn3 holds at VSS, for microseconds at 125 C and for milliseconds below room temperature, when the supply current fails the 1 uA of the power-down row. These durations come from transients of the extracted core with vic_bias as a schematic, entering PD from operation at VIN 0.6 V and IOUT 1.6 V, which no bench of the project repeats. The power-down current is specified at fast, 125 C. The pd bench solves its operating point with PD high, which is the settled state at that corner, and does not enter power-down from operation.

At wake-up the floor clamps pull g and the cascode gate down from VDD, and the lower window clamp lifts zz into its window.

## Verification outside CI

`make crossings` runs every block bench and the macro's func, gm, loop, wake, startup, ramp and below benches at ss, -40 C and 125 C with bcs resistance, ff at 3.0 V and 125 C, and ff at -40 C, on the drawn cells and on the schematic side by side, and writes build/crossings/table.md. The crossings notes record its last run. The two cold crossings of the loop bench at VIN 1.1 V are rows of signoff/vic_cold.toml, which CI runs.
