# Design failures

Each entry is a failure met while the first cut was built, with its cause and its fix. Figures are from ngspice runs of the schematic at tt unless a corner is named.

## Follower limit cycle after power-up

- Seen: a power-up with VIN = 0.8 V never settled. x swung between 0.4 and 1.0 V at 1.6 MHz while g stood still.
- Cause: the NMOS follower at x can only source current. After an overshoot it turned off, and the Miller node of its amplifier wound down to VSS. The follower then came back late and overshot again. The main loop was satisfied by the average of the bursts, so the cycle was stable.
- Fix: an NMOS pull-down at x (xmx2 in vic_ccii), gated by the first-stage output through a diode-connected device (xmx3), so that it draws below 1 nA in normal operation and sinks hard on an overshoot. The same power-up then settled in 4 us.

## Pull-down current in the output

- Seen: with the pull-down gated directly by the first-stage output, THD at tt rose from -87 to -63 dBc.
- Cause: the pull-down drew 0.18 uA, and the first-stage ripple modulated it. That current is part of I(R) but not of the output, so it appeared in the transfer.
- Fix: the diode-connected device in its source lowers the standing current to 0.5 nA. THD returned to -87 dBc.

## Wake-up windup of Cz

- Seen: on a PD release at VIN = 0.1 V, the output reached 387 uA before it settled about 10 us later.
- Cause: while g slewed down from VDD the follower carried the whole resistor current, so Z was pulled to its lower clamp and the OTA kept driving g down. When MS took over and x overshot, the follower turned off and only Iref (2 uA) pulled Z back up across 13 pF.
- Fix: the pull-down's current is mirrored into Z (xmx4 to xmx6), with the sign of a follower current that has been cut off. The overshoot now returns Z at the rate of the overshoot itself. The same release settled in 5 us, and wake-up at VIN = 1.0 V takes 2.35 us.

## Follower copy ratio

- Seen: THD at tt was -63 dBc once the loop gain was lowered for margin.
- Cause: the follower's diode and its copies sat at different drain voltages, with l = 0.5 um, so the copy to IOUT was 3% high and the Z copy 12% high. The loop's residual error then reached the output.
- Fix: a low-voltage cascoded mirror, in which the diode and both copies sit at the same drain voltage. The copies agree within 0.03%.

## Starved cascodes in the OTA

- Seen: an operating-point check of every device found the OTA's top cascodes at 7 mV and its tail cascode at 34 mV of drain voltage.
- Cause: the cascode gate diodes (w = 1 um, l = 8 um at 4 uA) sat 2.2 V below VDD, far below the level the cascodes need.
- Fix: diodes of w = 3 um, l = 6 um (tail) and w = 4 um, l = 2 um (top), which leave every device in saturation at tt, 0.1 to 1.1 V.

## False operating points in AC benches

- Seen: the follower loop's margin could not be measured at VIN = 0.1 V. The operating point placed x at 3.27 V with g at 0.12 V.
- Cause: at VIN = 0.1 V, ngspice's Newton and gmin stepping failed on the probe circuit, and its transient fallback could not settle a node that holds 1 F (the capacitor that opens the main loop for AC). A first version that ran every probe in one circuit, or that enabled the capacitor with alter, met the same fallback, and one that skipped gmin stepping fell into the bias cell's zero-current state.
- Fix: the loop bench runs the main probe first, writes its whole operating point, and starts the follower probe from it as a nodeset. Newton then converges at once, and the bench fails if the fallback was needed. Both probes share one circuit, and the capacitor is added for the follower probe alone: in the operating-point deck, 1e-18 F made the fallback stop with a time step too small at slow_cold, VIN 1.1 V, and even 0 F broke the search at tt, VIN 0.1 V, IOUT 2.5 V.

## Pedestal offset

- Seen: the first func run at tt missed by 7.5% of full scale, 4 uA high at every step.
- Cause: the mirror was drawn with three pedestal units on MS and two on MO, as for a fixed Iref copy at the output. With the follower's own current copied to the output, the pedestals must be equal.
- Fix: three units on each side. The error fell to 0.007% of full scale.

## Follower loop margin with large conveyor loads

- Seen: with the conveyor's loads and gain device at 16u/8u, for their flicker noise, the follower loop kept 4.5 deg of phase margin at tt.
- Cause: the gate capacitance of the larger loads put the first stage's mirror pole near 12 MHz, below the follower loop's 13 MHz crossover.
- Fix: loads and gain device at 8u/4u, the pair's tail at 24 uA and the Miller capacitor at 0.94 pF. The follower loop has 60.7 deg or more at the four corners, and the loads' flicker stays half of the first landing's.

## Pull-down current with taller conveyor loads

- Seen: at fast, VIN 1.1 V, IOUT was 0.9 uA high (1.4% of full scale).
- Cause: the taller loads raised o1 from 0.86 to 1.25 V, which turned on the pull-down at x through its diode. Its current is part of I(MS) but not of the resistor current.
- Fix: the loads kept at W/L 2, which holds o1 at its old level. The pull-down's current is now also taken out of IOUT by a copy (xmx7), so what it still carries does not reach the output.

## THD without pedestals

- Seen: with the pedestals removed for noise, THD at slow was -51.7 dBc.
- Cause: at the bottom of the swing I(MS) fell to about 2.5 uA, so the loop had no gain at 200 kHz and the follower carried the harmonics of g (about -27 dB). The degenerated copy to IOUT lags the follower by a pole near 8 MHz, and its error of a few percent of those harmonics reached the output.
- Fix: two pedestal units a side (8 uA). THD at slow is -68.1 dBc, at a cost of 4 nV/rtHz of noise.

## Cascode gates held at VDD after power-down

- Seen: after PD fell, MSC and MOC stayed off for 3 us, the follower carried the whole current at its limit, and the wake-up took 8.6 us at slow_cold.
- Cause: with the floor on I(MS), the cascode-bias replica runs at I(MS)/16, about 30 nA, and took microseconds to pull 6 pF of cascode gates down from VDD.
- Fix: a second clamp (xmcv) holds the cascode gate below r1, the floor's reference, from the moment the bias is up.

## A boost of g from the Z clamp

- Seen: with the lower Z clamp's current drawn from g instead of VDD, to slew g faster while the follower is overloaded, IOUT reached 200 uA after a wake at slow_cold.
- Cause: the path has no limit, and it drives g far past its final level before the loop catches up.
- Fix: reverted; the clamps moved to the Cz node instead, which leaves the OTA's input free to slew g at its full tail current.

## Power-down current with Z parked high

- Seen: 26 to 44 uA in power-down.
- Cause: Z was parked at VDD during PD, and the upper clamp, whose gate is not driven in PD, conducted from zz to VSS.
- Fix: Z is parked at VSS again, as in the first landing.

## Main-loop margin lost in the drawn conveyor

- Seen: with the core drawn and extracted, the main loop kept 54.7 deg at fast, VIN 1.1 V, against 59.5 deg on the schematic.
- Cause: swapping one extracted cell at a time into the schematic core showed the conveyor alone costing 4 deg; the mirror and the OTA cost under 0.5 deg each. Magic extracts every finger as a device of its own, with its own junctions, and the conveyor's follower and copy nodes picked up 30 to 40 fF each.
- Fix: Cg, a 4.7 pF MIM from g to VDD in the core. The margin is 57.2 deg or more extracted; THD at slow moved from -66.1 to -64.1 dBc.

## A dead macro passed the wake row

- Seen: with the bias start-up's kick disabled (a planted fault), the wake bench reported 0.23 us at tt: the macro never woke, and IOUT sat within 1% of a final value of zero from the start.
- Cause: the bench judged the settling against the run's own final value only.
- Fix: the bench also prints the final current, and a final current under 40 uA at VIN 1.0 V counts as not woken (t_wake_us is then the whole 28 us after PD).

## Follower loop at the cold fast crossing

- Seen: at ff, 3.6 V, -40 C (`make crossings`, schematic) the follower loop kept 54.5 deg at VIN 0.1 V.
- Cause: the larger conveyor first stage leaves less room between its mirror pole and the follower loop's crossover, which is fastest at the cold fast corner.
- Fix: the Miller capacitor went from 0.77 to 0.94 pF (a shorter nulling resistor lost margin instead). The crossing now has 65.2 deg, and the four corners 64.4 deg or more extracted.

## The planted start-up fault crashed its own bench

- Seen: with the kick enables wired to PD, the startup bench on the extracted core stopped at tt with "timestep too small", and signoff does not count a crash as a catch.
- Cause: a bias cell at zero current leaves the extracted core's nodes without a defined level during the 100 us ramp.
- Fix: the fault is judged by the wake row, which fails at all four corners without a crash once the wake bench treats a macro that never wakes as not woken.

## A model with a linear Z network

- Seen: the first model gave -69.1 dBc at tt against -72.6 dBc from the transistors (schematic), a miss of 3.5 dB. Its second harmonic was -71 dBc against -88 dBc.
- Cause: a transient of the schematic at tt with ammeters in a scratch copy of the cells showed four times more second harmonic on Z than the follower's current gives through Rz and Cz. The lower window clamp on zz leaks about 0.2 uA at zref and grows exponentially below it, and zz swings by about 0.14 V at 100 kHz. The clamp supplies most of the gate's second-harmonic current, which the model had put on the follower.
- Fix: the model takes the clamp's static curve from a DC sweep of the core (a current into x with g held, zz probed) and solves Z and g together. The miss at tt fell to 0.3 dB on the schematic and 1.3 dB extracted.

## The mirror's zero taken at VDD

- Seen: in CI the model missed the transistors by 44 dB at slow_cold, with a gain error of 13.8% at IOUT 1.6 and 2.5 V.
- Cause: the model took the zero of the mirror's copy from a run with the gate at VDD. There the cascode gate's clamp lets MOC conduct backwards from IOUT into the pedestal on od, so the zero was 6 uA off at the two higher output levels.
- Fix: the zero is the top of the gate sweep, where MS is off and the pedestal still sinks from MO. The bench refuses the sweep if the copy still moves there. slow_cold then agreed within 0.7 dB (extracted).

## Operating points of the model's AC runs

- Seen: at slow_cold the model bench's small-signal deck, which changed VIN and solved a new operating point from the nodeset of the first, either needed ngspice's transient fallback or landed on the state in which the bias cell carries no current.
- Cause: one nodeset served five inputs, and the dead bias state is a valid DC solution.
- Fix: each input point has its own operating-point deck with a supply ramp as the last resort, checked to be the running state (x at VIN), and hands its nodes to its own AC deck, as the loop bench does.

## Output reversed below the input range

- Seen: with VIN at 0 V and IOUT at 2.5 V at slow, IOUT sank 28 nA on the extracted core over the bench's last 5 us at 0 V (below row, `.ci/run` on commit 329cc05), and 215 nA in the below bench on a scratch copy of the schematic, steadily from about 1 us after the step.
- Cause: the pedestals exceed the floor on I(MS), so below the input range sd and od collapse to about 0.2 V. The cascode gate stayed near 2.0 V, and with IOUT at 2.5 V as its source MOC conducted in weak inversion from the output into the pedestal on od. The earlier reading, a cascode gate pulled down by the step and restored only slowly, described the transient at slow_cold, not the steady state at 125 C.
- Fix: xmvu in vic_mirror, gated by sd, lifts the cascode gate to the xmcv clamp near r1 once sd collapses, so MOC is off. The below bench then gives no reversal at the four corners and both output levels, on a scratch copy of the schematic and on the extracted core (below rows, `.ci/run` on commit ba5a937).

## Glitch when VIN returns from below range

- Seen: on VIN's step from 0 back to 0.1 V, IOUT reversed by 9.4 uA for about 20 ns at slow_cold on the extracted core (below_glitch row, `.ci/run` on commit 329cc05) and by 16.9 uA in the below bench on a scratch copy of the schematic.
- Cause: with VIN below x, the conveyor's amplifier held o2 at 0.2 V, under the follower's threshold. On VIN's return the follower came back late and overshot x by 0.3 V, and its diode node nd fell by 2 V within a few ns. That edge coupled through the gate of the copy to IOUT (xmpo) and drove the output negative.
- Fix: a clamp (xmlc, with its level device xmls and a replica of the follower, xmlr) holds o2 near the follower's threshold, so the follower keeps a trickle into x below range and its loop stays closed. The least output during the below bench is then +44 to +690 nA at the four corners and both output levels (scratch copy of the schematic), and no reversal on the extracted core (below_glitch row, `.ci/run` on commit ba5a937), and on the schematic the peak after the return fell from 3.9 to at most 1.2 times the final value (1.33 to 1.39 on the extracted core, a pending row). A first clamp whose level device was as narrow as its replica's (xmls and xmlc of equal width) sat 0.3 V under the threshold at -40 C, because the amplifier drives several uA into it there, and still gave 15.9 uA at slow_cold.

## Supply-ramp peak through the output cascode

- Seen: after a 1 us supply ramp at VIN 0.1 V and IOUT 2.5 V, IOUT peaked at 1.7 to 2.3 times its final value on the extracted core (startup_peak row, `.ci/run` on commit 329cc05), at about 0.65 us, during the ramp.
- Cause: the drain junctions of the 1000 um output cascode sit in the n-well on VDD, and the ramp's 3 V/us through their capacitance gave about 12 uA into IOUT before the bias was up.
- Fix: both cascodes are 500 um wide. The ramp bench on the schematic (`signoff run` of a scratch configuration without the layout) then peaks at 1.19 to 1.26 times the final value, at VIN 1.0 V after the ramp, which is the loop's own overshoot as after PD. On the extracted core the row still reads 1.38 to 2.34 (`.ci/run` on commit ba5a937): a spike of about 10 ns at the ramp's end, when the follower comes up and overshoots x, which the displacement current had hidden, so the row stays pending (design notes). The saturation margins at slow, VIN 1.1 V, IOUT 2.5 V (operating point of the schematic in a scratch deck) are 32 mV for MOC and 29 mV for an MO unit. Cascode n-wells tied to their sources were tried first, on a scratch copy of the schematic: the ramp peak rose to 2.4 to 2.9 times the final value, and below range IOUT sank 6.4 uA through MOC's drain junction, forward biased into the collapsed od.

## Follower loop carried up by its nulling zero

- Seen: on the extracted core the follower loop kept 51.0 deg and 4.4 dB of gain margin at the crossing ff, 3.6 V, -40 C, VIN 1.1 V, with its crossover at 28 MHz (`signoff sim signoff/vic_cold.toml loop --corner ff_cold`). The schematic gave 63 to 67 deg there.
- Cause: the 31 kOhm nulling resistor, well above 1/gm of the gain device, put the left-half-plane zero near 9 MHz. Above it the loop gain was set by the pair, the resistor and the gain device against the load on o2, so the crossover rose into the poles at o2, o1, the first-stage mirror and x. The extraction's 35 fF of wiring on o2 and nc alone cost 8 deg (zeroed in a scratch copy of the extracted netlist: 59.3 deg).
- Fix: the gain stage at 48 uA in two units of the load's size, the pair's tail at 48 uA, the Miller capacitor at 1.2 pF and the nulling resistor at 10.9 kOhm. The crossover at ff, -40 C is now 19.4 MHz and the phase reaches -180 deg at 73 MHz, for 68.5 deg and 10.8 dB (extracted). The supply current rose by 60 uA.

## A slower pull-down with a larger Miller capacitor

- Seen: with only the gain stage doubled, the peak after PD at VIN 1.0 V rose to 1.30 (tt) and 1.32 (slow_cold) on the extracted core.
- Cause: while the floor clamp holds o2, the Miller capacitor loads o1 as a plain capacitor, and the larger capacitor and the second gain unit slowed o1's rise to the pull-down's threshold.
- Fix: the pair's tail current doubled as well. The peak fell to 1.24.

## Pull-down leakage from a higher o1

- Seen: with the tail and the gain stage at 48 uA, the gm row read 0.43% and gm_mc 0.76% at fast, IOUT 2.5 V (extracted).
- Cause: the loads at twice the current put o1 0.2 V higher at fast, and the overshoot pull-down at x leaked 0.78 uA instead of 0.16 uA. Its copy out of IOUT (xmx7) does not match it exactly at that level.
- Fix: the pull-down's diode and both copies at l = 2 um. l = 4 um cut the leak further but cost 4 dB of second harmonic at slow.

## Below-range floor pulled down by a stronger gain stage

- Seen: the below_glitch row read 50 nA at slow_cold with the stronger gain stage (extracted), and IOUT rested at 55 nA instead of 94 nA below range.
- Cause: the gain device at its full drive pulled o2 under the floor clamp's level, so the follower's trickle into x fell.
- Fix: the clamp xmlc at 40 um (60 um of width in an attempt at 1.5 times still left 16 nA).

## Wake overshoot at the bottom of the input range

- Seen: after PD fell with VIN at 0.1 V, IOUT peaked at 3.2 (tt) to 4.3 (slow_cold) times its final value on the extracted core, against 1.16 to 1.28 on the schematic.
- Cause: PD pulls the gate of the lower window clamp (vcl) to VSS, and its 0.125 uA bias took 0.8 us to bring it back on the extracted core, where vcl carries about 20 fF more than on the schematic. Until then zz sat near 0 V and INP stayed far below zref after MS had taken over, so the OTA drove g 80 mV past its final level. At VIN 0.1 V the pull-down at x hardly conducts, because its diode sees only x, so nothing held the output at VIN/R.
- Fix: vcl biased with 1 uA, the clamp's diode at 16 um and the clamp at 8 um, so the window keeps its level. g now goes about 20 mV past, and the peaks fell to 1.37 to 1.64 (extracted, before the conveyor's change).

## A clamp on the OTA's input that the model cannot read

- Seen: an NMOS clamp holding INP 0.15 to 0.3 V under zref cut the peak after PD at VIN 1.0 V to 1.11 to 1.17 and raised THD at slow by 0.6 to 4.2 dB (scratch copies of the extracted netlist), but the model bench failed at slow or slow_cold.
- Cause: the model takes its window table from a DC current injected at x and assumes that all of it reaches the zz clamp through Rz. The INP clamp takes that current once INP is low, so the table stops short of the range that the THD solution needs, and the clamp also conducts during the THD signal itself.
- Fix: not taken. It needs an INP clamp in the model's Z network first.

## Fill-exclusion layers read as obstructions

- Seen: with the nofill purpose of Activ (1/23) drawn over the conversion resistor, LVS found no rppd in the layout, and over the conveyor it found 42 PMOS and one rppd. With the nofill purposes of every metal drawn, the core's extracted wiring fell from 4852 to 4169 fF (GM from 927 to 673 fF).
- Cause: the extraction's technology turns 1/23 into an active-plane obstruction, which replaces the poly of every gate and resistor, and the metal nofill purposes into metal obstructions, which drop the capacitance under them.
- Fix: the cells draw GatPoly nofill (5/23) and NoMetFiller (160/0) only. The kit's filler keeps Activ tiles out of GatPoly nofill and every metal tile out of NoMetFiller. GatPoly nofill costs 5.7 fF of extracted capacitance and NoMetFiller none. A GatPoly nofill box may be at most 400 um long (GFil.i), so the mirror's is split in two.

## Via arrays over the Kelvin head

- Seen: DRC reported V2.b1 and V3.b1 on the first Kelvin strap's via arrays.
- Cause: arrays of more than 3 by 3 cuts need 0.29 um between cuts in one direction.
- Fix: such arrays are drawn with 0.29 um rows.

## Model blind to the pull-down's leakage curve

- Seen: with the conveyor at twice its current, the model bench at fast read 2.92 dB against the transistors (limit 3), the model's third harmonic 4 dB below theirs (`signoff run signoff/vic.toml`, extracted).
- Cause: o1 sits higher at fast, and the pull-down at x leaks up to about 0.6 uA at the top of the swing, exponentially in x. Its copy out of IOUT does not match it exactly, so part of it reaches the output. The model takes the current that x loses from AC runs at five input points, and a spline through five points does not follow an exponential.
- Fix: the model bench samples that current at eleven input points, 0.1 to 1.1 V in 0.1 V steps. The difference at fast fell to 1.24 dB, and to 0.11 to 0.68 dB at the other corners (`signoff sim signoff/vic.toml model`, extracted).
