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
