.subckt vic_ccii VDD VSS Y XF XS Z IOFS IB PD PDB

* BIAS
* IB carries 4 uA from the bias cell; every current here is a ratio of it.
xmb IB IB VSS VSS sg13_hv_nmos w=2u l=4u
xmn1 pb IB VSS VSS sg13_hv_nmos w=2u l=4u
xmn2 vcp IB VSS VSS sg13_hv_nmos w=2u l=4u
xmpb pb pb VDD VDD sg13_hv_pmos w=4u l=2u             ; PMOS unit, 4 uA
xmpcb vcp vcp VDD VDD sg13_hv_pmos w=3u l=6u          ; cascode gate about 1.3 V below VDD
xmpn vcn pb VDD VDD sg13_hv_pmos w=4u l=2u
xmncb vcn vcn VSS VSS sg13_hv_nmos w=1u l=8u          ; NMOS cascode gate

* INPUT PAIR
* PMOS pair with its n-well on VDD, so it works from VIN = 0.1 V up to 1.1 V at 3.0 V.
* Its 24 uA a side and the area of pair and loads set the conveyor's input noise.
xmpt nt pb VDD VDD sg13_hv_pmos w=48u l=2u ng=6       ; tail, 12 units; it also slews o1 to the pull-down on an overshoot
xmptc ts vcp nt VDD sg13_hv_pmos w=48u l=1u ng=6
xm1 o1 Y ts VDD sg13_hv_pmos w=96u l=2u ng=8          ; 192 um2, flicker 9 nV/rtHz at 10 kHz
xm2 o1b XS ts VDD sg13_hv_pmos w=96u l=2u ng=8
xm3 o1 o1b VSS VSS sg13_hv_nmos w=8u l=4u             ; l = 4u halves the loads' flicker; longer puts the mirror pole under the follower loop
xm4 o1b o1b VSS VSS sg13_hv_nmos w=8u l=4u            ; diode on the sense side sets the loop sign

* GAIN STAGE
* Above the nulling zero the follower loop's gain is set by gm(xm5) and the
* load on o2, so xm5 carries twice the pair's side current: the pole at o2
* then lies well above the crossover. Rc and Cc place the zero under it.
xm5a o2 o1 VSS VSS sg13_hv_nmos w=8u l=4u             ; two units of xm3's size at twice its current,
xm5b o2 o1 VSS VSS sg13_hv_nmos w=8u l=4u             ; so the densities match and o1 carries no offset
xm6 n6 pb VDD VDD sg13_hv_pmos w=48u l=2u ng=6        ; 48 uA load
xm6c o2 vcp n6 VDD sg13_hv_pmos w=48u l=1u ng=6
xcc o2 nc cap_cmim w=25u l=32u                        ; Miller, 1.2 pF, keeps the follower's closed-loop lag at 1 MHz
xrc1 nc nr1 VSS rppd w=1u l=21u b=0                   ; nulling resistor, 10.9 kOhm with xrc2
xrc2 nr1 o1 VSS rppd w=1u l=21u b=0

* FOLLOWER AT X
* The follower sources current only. Its bias, Iref, returns through the conversion resistor.
xmf nd o2 XF VSS sg13_hv_nmos w=10u l=0.5u ng=2
* Pull-down for overshoot. Through the diode xmx3 it carries 13 nA at tt and 0.6 uA at fast,
* VIN 1.1 V, in normal operation; it stops the follower's slew limit cycle after large steps.
xmx2 XF o1 ks VSS sg13_hv_nmos w=8u l=1u ng=2        ; 8x the W/L of xmx3, so it sinks hard once o1 rises
xmx3 ks ks VSS VSS sg13_hv_nmos w=2u l=2u             ; l = 2u holds down the leak that o1 of a 24 uA pair turns on
* The pull-down current is returned to Z with the sign of a follower current
* cut off, so Z recovers as fast as x overshoots, not at Iref. xmx7 takes the
* same current out of IOUT, since it is part of I(MS) but not of the resistor
* current; the output then stays at VIN/R through an overshoot.
xmx4 nxa ks VSS VSS sg13_hv_nmos w=2u l=2u
xmx5 nxa nxa VDD VDD sg13_hv_pmos w=4u l=1u
xmx6 Z nxa VDD VDD sg13_hv_pmos w=4u l=1u
xmx7 IOFS ks VSS VSS sg13_hv_nmos w=2u l=2u           ; as xmx4

* FOLLOWER CURRENT COPIES
* The copy to IOFS adds the follower current to the output, so its noise and
* that of the diode reach IOUT whole. The 50 kOhm source resistors (0.1 V at
* 2 uA) cut both noises by half. A cascode does not fit: IOFS sits at IOUT,
* within 0.5 V of VDD. The long devices and the degeneration hold the copy's
* drain-voltage error to an offset of about 20 nA.
xmpd nd nd sdd VDD sg13_hv_pmos w=10u l=2u ng=2       ; diode, follower drain
xrdd VDD sdd VSS rppd w=0.5u l=98u b=0
xmpc nq nd sdc VDD sg13_hv_pmos w=10u l=2u ng=2       ; to Z
xrdc VDD sdc VSS rppd w=0.5u l=98u b=0
xmpo IOFS nd sdo VDD sg13_hv_pmos w=10u l=2u ng=2     ; to IOUT
xrdo VDD sdo VSS rppd w=0.5u l=98u b=0

* FOLLOWER GATE FLOOR
* With VIN below x, the amplifier pulls o2 under the follower's threshold. On
* VIN's return the follower then overshoots x by 0.3 V, and nd falls 2 V in a
* few ns, which couples through the copy's gate into IOUT and reverses it for
* about 20 ns. xmlc holds o2 near the threshold of a replica of xmf, so the
* follower keeps a trickle into x and its loop stays closed.
xmlp fl pb VDD VDD sg13_hv_pmos w=0.5u l=2u            ; 0.5 uA into the stack
xmls fl fl fr VSS sg13_hv_nmos w=2u l=0.5u             ; level, as xmlc at a twentieth of its width
xmlr fr fr VSS VSS sg13_hv_nmos w=10u l=0.5u ng=2      ; replica of xmf at a quarter of its current
xmlc VDD fl o2 VSS sg13_hv_nmos w=40u l=0.5u ng=8      ; clamp, wide so its level holds at -40 C against both units of xm5

* Z OUTPUT
* Z receives Iref less the follower current (CCII-).
xmnd nq nq VSS VSS sg13_hv_nmos w=2u l=4u
xmnc nz nq VSS VSS sg13_hv_nmos w=2u l=4u
xmncc Z vcn nz VSS sg13_hv_nmos w=2u l=1u
xmpr nrf pb VDD VDD sg13_hv_pmos w=2u l=2u            ; Iref, half a unit
xmprc Z vcp nrf VDD sg13_hv_pmos w=2u l=1u

* POWER-DOWN
xsp1 pb PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xsp2 vcp PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xsp4 nd PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xsp5 nxa PDB VDD VDD sg13_hv_pmos w=1u l=0.5u
xsn1 vcn PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xsn2 o1 PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xsn3 o2 PD VSS VSS sg13_hv_nmos w=1u l=0.5u
xsn4 nq PD VSS VSS sg13_hv_nmos w=1u l=0.5u
.ends vic_ccii
