Design review
=============

The plan was read by reviewers who had only the specification and the plan, and every fault they could show is a row below. A later change of the architecture (the pedestals, the copy of the follower current at the output, the Z window clamp and the overshoot pull-down) was read again in the same way, and its findings are the R rows. Every figure comes from ``signoff run signoff/vic.toml`` in ``.ci/run`` on commit ba5a937 with the core drawn and extracted and vic_bias as a schematic, at the four corners, unless the row says otherwise. The crossings are the runs of ``make crossings`` on the schematic, recorded in the crossings notes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with its figure
   * - DR1
     - A class-A sink at x with VDS = VIN droops by exp(-VDS/Ut), 5.4% of 5 uA at 0.1 V and 125 C, which the loop passes into the output.
     - blocks thd, gm
     - No standing sink at x. An NMOS follower sources x, and its current returns through the resistor. The overshoot pull-down at x carries below 1 nA in normal operation.
     - gm: at most 0.109% (fast). thd: -63.5 (slow) to -69.6 dBc.
   * - DR2
     - MO and MOC sized at -40 C need 0.55 to 0.61 V at 125 C against 0.5 V of headroom at IOUT = 2.5 V.
     - blocks gm at 2.5 V
     - MS, MO and their cascodes are sized at ss, 3.0 V, 125 C and 68 uA; the cascode bias comes from a replica of MS.
     - gm at IOUT 2.5 V: at most 0.109% (fast). The source resistors and the pedestals take their share of the headroom at ss, 3.0 V, 125 C: in an operating-point check at VIN 1.1 V (schematic) with the cascodes at 500 um, MOC keeps 32 mV and an MO unit 29 mV of margin over PSP's saturation voltage. Crossing ss, 125 C, bcs (schematic): gm 0.066%.
   * - DR3
     - A Miller capacitor from g back to Z is positive feedback with a CCII- and a PMOS supply device.
     - blocks the fallback
     - No capacitor from g to Z; the gate bus is the integrator on g.
     - The loop bench prints sign = 1 at all 24 points (read in the run's loop figures).
   * - DR4
     - The gate bus of MS and MO is 4 to 16 pF, not 1 to 2 pF.
     - risks pm, thd
     - Counted in the loop: the gate bus is 14 pF with no extra capacitor.
     - Cg of 4.7 pF is now added on g. pm: at least 57.0 deg. wake: at most 2.51 us.
   * - DR5
     - gm(MS) spreads about 3x over VIN and temperature; a loop set at one point has 24 to 35 deg at the other end.
     - blocks pm
     - Three-unit pedestals keep I(MS) between 14 and 70 uA, and the zero sits below the least crossover.
     - pm at every corner and VIN 0.1, 0.6, 1.1 V: 57.0 to 61.6 deg. Crossings (schematic): 60.4 deg or more.
   * - DR6
     - Near 5 uA MS is in moderate inversion, so the open-loop harmonics are -14 and -24 dB and the plan's loop lands at -50 to -58 dBc.
     - risks thd
     - Pedestals keep MS in strong inversion, and the follower current is copied to the output, so the loop's error drops out of the transfer. The loop gain targets of 50 dB at 200 kHz are therefore not needed and not met (17.7 to 28.8 dB).
     - thd: -63.5 dBc (slow) to -69.6 dBc.
   * - DR7
     - MS and MO at 600 um2 with the first budget give 81 nV/rtHz against 80.
     - risks noise
     - Not fixed. MS and MO at 2400 um2 a side give 81 nV/rtHz alone at the overdrive that the headroom allows.
     - noise at tt: 75.5 nV/rtHz, met (see L1).
   * - DR8
     - 600 um2 with the kit's per-instance L error gives a worst slope error of 0.55 to 0.70% over 30 samples.
     - risks gm_mc
     - MS and MO each eight unit instances of 300 um2.
     - gm_mc: at most 0.270% over 4 corners, 3 IOUT levels and 30 samples.
   * - DR9
     - While MS is off, Cz winds up and returns only through Iref; wake-up takes 2 to 5 us more.
     - risks wake
     - A window clamp on Z, and the overshoot pull-down's current returned to Z.
     - wake: 1.68 to 2.51 us. Crossings (schematic): wake met everywhere; peaks over 1.2 at ss, -40 C and ff, -40 C listed (wake_peak).
   * - DR10
     - A slow supply ramp timed from its start exceeds 5 us, and timed from its end gives zero or less.
     - blocks startup
     - A 1 us ramp timed from its start, and a 100 us ramp checked at its end; the larger figure is printed.
     - startup: at most 1.04 us.
   * - DR11
     - Against a nominal 20 kOhm, the resistor's own spread fails the 2% error.
     - blocks func
     - func compares IOUT with VIN/R of the resistor in the same run.
     - func: at most 0.038%.
   * - DR12
     - At the fast corner's least current, MS needs g within 0.40 V of VDD.
     - risks gm, thd
     - The pedestal raises the least I(MS) to about 14 uA, so g stays at least 0.51 V below VDD (mirror block bench).
     - gm at fast: 0.109%. pm at fast: 57.0 deg or more.
   * - DR13
     - A probe at XN and XS opens both loops, so its margin reads neither loop alone.
     - risks buffer_pm
     - The follower probe holds g on 1 F, which opens the main loop for AC; the main probe keeps the follower closed.
     - buffer_pm: 62.5 to 80.1 deg.
   * - S1
     - With Iref of 2 uA and no pedestal, gm(MS) spreads more than 10:1 and no zero gives both the loop gain for THD and 55 deg.
     - blocks pm, thd
     - Equal three-unit pedestals are part of the baseline, and the follower-current copy at the output removes the need for loop gain at 200 kHz.
     - The pedestals are now two units (L1). pm: 57.0 to 61.6 deg; thd: at most -63.5 dBc.
   * - S2
     - The hold on Z ends before MS conducts, so Cz winds up during wake-up and wake-up exceeds 5 us.
     - risks wake
     - A window clamp holds Z near the OTA reference in every state with the bias up, and the overshoot current is returned to Z.
     - wake at VIN 1.0 V: at most 2.51 us. Without the return to Z, a release at VIN 0.1 V overshot to 387 uA (Design failures, Wake-up windup of Cz).
   * - S3
     - The four drawn cells are never assembled, so the extracted rows omit the wiring between them, and a short between cells passes every cell's own LVS.
     - blocks the extracted rows
     - The core is drawn by one script that places the four cells and wires them, with GO/GM and XN/XS as separate pins, and every locked row runs on its extraction.
     - LVS of vic_core (its analog configuration) and every row of signoff/vic.toml.
   * - R1
     - The Z window limits the OTA's input to 0.23 V, so g slews at about 2 uA into 14 pF after a PD release; the reviewer's estimate from that slew gives 6.1 to 7.0 us at slow_cold with the first plan's other allowances.
     - blocks wake (by estimate)
     - None yet: the simulated wake-up meets the row with 1.8 us to spare, because the follower's current during the slew pulls Z to the clamp and the pull-down return speeds the recovery. Moving the clamp to the Cz node and a slew boost on g remain the options.
     - The window clamps now act on the Cz node and leave the OTA's input free (L2). wake at VIN 1.0 V: 1.68 to 2.51 us.
   * - R2
     - The pedestals raise I(MS) and I(MO) at VIN 0.6 V from 28 to 40 uA, so MS and MO alone give 91.5 nV/rtHz, and undegenerated sinks would add 80 nV/rtHz.
     - blocks noise
     - Not fixed. The sinks are already degenerated by 200 kOhm rppd each. MS and MO cannot reach the budget at the overdrive that 0.5 V of output headroom allows.
     - noise at tt: 75.5 nV/rtHz with two-unit pedestals and source resistors on MS and MO (L1).
   * - R3
     - Across corners gm(MS) spreads 5 to 6:1 (173 to 1030 uS), so the crossover at slow_cold and at the cold crossings reaches 4 MHz, near the follower loop.
     - risks pm
     - The source resistors cap gm(MS) near 1/1.35 kOhm, and Cg lowers the crossover.
     - pm: 57.0 deg or more at the four corners (extracted); 60.4 deg or more at the crossings (schematic).
   * - R4
     - With the loop's error copied out, THD comes from the capacitive current at x and the copy path's dynamics, which a model built on loop gain and the harmonics of g would miss by far more than 3 dB.
     - risks model_thd
     - The model is not built yet; it must take the capacitance at x and the copy dynamics from block simulations.
     - pending: model.
   * - R5
     - With the bias at 3.1 to 6.1 uA and R at 17.8 to 22.4 kOhm, I(MS) runs from 12 to 77 uA, not 14 to 70 uA; MOC then keeps saturation only at 0.15 V of saturation voltage.
     - minor
     - The range is corrected in the design notes. MOC is now 500 um wide, to cut the supply ramp's displacement current into IOUT, and keeps 32 mV of margin at slow, VIN 1.1 V, IOUT 2.5 V (schematic).
     - gm at IOUT 2.5 V: at most 0.109%; at the crossing ss, 125 C, bcs: 0.066% (schematic).
   * - R6
     - A 2 uA copy pair of small area has a random ratio error of a few percent, so the copy's error is not below 0.1%.
     - minor
     - The claim is corrected: the random part is an offset, since the follower current is constant at DC.
     - offset, 3 sigma: at most 211 nA over the corners; the conveyor's input offset is its main source (design notes).
   * - L1
     - At tt, VIN 0.6 V, 10 kHz the first landing gave 113.9 nV/rtHz: the MS and MO units 75 nV of channel noise and 34 nV of flicker, the conveyor's loads 55 nV of flicker, the follower copy 32 nV, the pair 30 nV.
     - blocks noise
     - Source resistors on every MS and MO unit (1.35 kOhm a side), pedestals cut from three units to two, a larger conveyor pair and loads with a faster first stage, and 50 kOhm source resistors on the follower diode and its copies. The attempts and the breakdown are in the noise notes.
     - noise at tt: 75.5 nV/rtHz on the schematic (``signoff sim signoff/vic.toml noise --corner tt --schematic`` on commit 2734919), 75.5 nV/rtHz with the core extracted.
   * - L2
     - PD release at VIN 1.0 V: IOUT peaked at 180 uA (tt) and 220 uA (slow_cold) against 50 uA, with x at 2.5 to 2.9 V.
     - risks wake, reliability
     - A floor on I(MS) and on the cascode gate, the window clamps moved to the Cz node, the pull-down current at x taken out of IOUT, and a floor on the follower's gate. The peak is down to 1.20 to 1.26 times the final value, which misses the aim of 1.2, so the row is pending. More capacitance on g meets it on the schematic at 2.2 dB of THD, which we do not trade (design notes).
     - wake_peak (own row): 1.20 to 1.26 (slow_cold); wake at most 2.51 us.
   * - L3
     - VIN from 0.1 V to 0 V: MS and MO turned off, the pedestals pulled sd and od down, and the output reversed to -5.5 uA (slow_cold) and -7.9 uA (ff, 3.0 V, 125 C); back at 0.1 V it peaked 6 to 9 times its final value and settled in 5.4 to 6.8 us.
     - blocks function below range
     - The floor on I(MS) and the clamp on the cascode gate keep G and vc near their running levels. The pedestals still exceed the floor, so sd and od collapse at 0 V input. A PMOS gated by sd then lifts the cascode gate, so MOC cannot carry current back from IOUT into the pedestal on od (28 nA at slow without it, in ``.ci/run`` on commit 329cc05). A floor on the follower's gate keeps the follower's loop closed below range, so it no longer overshoots x on VIN's return (a 9.4 uA glitch of about 20 ns at slow_cold without it, same run).
     - below bench (own rows): recovery 2.80 to 4.14 us; no reversed output at 0 V or at either edge, four corners, IOUT 0.8 and 2.5 V; peak after the return 1.33 to 1.39, pending (below_peak).
   * - L4
     - The upper Z clamp's PMOS sat in an n-well on VDD, so the body effect put it 0.41 to 0.51 V above zref instead of 0.3 V.
     - risks wake
     - Both upper-clamp PMOS have their own n-well on their source. The window now acts on the Cz node.
     - wake at four corners; the wells are checked by LVS of vic_ota.
   * - L5
     - A 1 us supply ramp at slow_cold, VIN 0.1 V, IOUT 2.5 V: IOUT peaked at 18 times its final value and settled 5.09 us after the ramp's start.
     - risks startup, reliability
     - The same floor as L3, and output cascodes of 500 um in place of 1000 um, whose drain junctions pushed the ramp's displacement current into IOUT. The startup bench also prints IOUT's settling time and its peak at VIN 0.1 and 1.0 V. The remaining peak is a spike of about 10 ns near the ramp's end, when the follower comes up and overshoots x.
     - startup_iout (own row): 2.36 to 3.28 us; startup_peak: 1.38 to 2.34, pending.
   * - L6
     - After PD from operation below room temperature, fl floats and xmlc draws over 1 uA for milliseconds.
     - minor
     - None. Power-down current is specified at fast, 125 C (design notes, Power-down).
     - ipd: 0.030 uA at fast (extracted, df77699).
   * - C1
     - The plan sets the phase margin at the largest gm(MS), ss at -40 C with low resistance, which the four CI corners do not contain; scaling from the CI corners gives 54.0 to 57.9 deg there by estimate.
     - risks pm
     - Run at the crossings; the margin there is 57.9 deg or more on the schematic, so no change was made before extraction.
     - crossings (schematic, before Cg): pm 58.6 deg at ss, -40 C, bcs and 57.9 deg at ff, -40 C, both at VIN 1.1 V; after Cg, 60.4 deg or more in the last run. The extracted core is judged at the four CI corners.
   * - C2
     - INP is free only for g falling. When g must rise after an overshoot, INP sits at most Rz times the current into Z above the Cz clamp, so the OTA pulls g up with about 6 uA, and the recovery rests on the pull-down's copy into Z.
     - minor
     - The design notes say so. The wake and below-range benches run at the corners and the crossings.
     - wake_peak, below_recovery (own rows).
   * - C3
     - The floor is not 0.5 uA. With a clamp that leaks up to 2 uA at VIN 0.1 V, G can only rise to where the clamp's current equals the OTA's pull-up, which leaves I(MS) at 2.2 to 5.8 uA, twice below the 10.5 uA in range rather than twenty times.
     - minor
     - The design notes give the floor as set by the OTA's pull-up against the clamp. The margin must be checked again if the pedestals are ever cut.
     - below bench: steady output at VIN 0 V and recovery.
   * - C4
     - Bias start-up takes 0.84 to 1.01 us against the plan's own 1 us allowance in the wake budget.
     - minor
     - None: the locked start-up row is 5 us, and the wake row, which contains the bias start, is met at 2.51 us or less.
     - startup and wake rows.
