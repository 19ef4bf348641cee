.subckt vic_mirror VDD VSS G XD OUT IB PD PDB

* SUPPLY DEVICE MS
* Each unit has its own source resistor, 1.35 kOhm for the eight. The drop
* (92 mV at 68 uA) buys more noise and matching than the same headroom spent
* on overdrive, because the resistor's voltage grows with I, not with sqrt(I).
xms1 sd G ss1 VDD sg13_hv_pmos w=75u l=4u ng=8         $ unit, Vdsat 0.20 V at 8.5 uA (ss, 125 C)
xrs1 VDD ss1 VSS rppd w=2u l=83.6u b=0                 $ 10.8 kOhm, 167 um2 for matching
xms2 sd G ss2 VDD sg13_hv_pmos w=75u l=4u ng=8
xrs2 VDD ss2 VSS rppd w=2u l=83.6u b=0
xms3 sd G ss3 VDD sg13_hv_pmos w=75u l=4u ng=8
xrs3 VDD ss3 VSS rppd w=2u l=83.6u b=0
xms4 sd G ss4 VDD sg13_hv_pmos w=75u l=4u ng=8
xrs4 VDD ss4 VSS rppd w=2u l=83.6u b=0
xms5 sd G ss5 VDD sg13_hv_pmos w=75u l=4u ng=8
xrs5 VDD ss5 VSS rppd w=2u l=83.6u b=0
xms6 sd G ss6 VDD sg13_hv_pmos w=75u l=4u ng=8
xrs6 VDD ss6 VSS rppd w=2u l=83.6u b=0
xms7 sd G ss7 VDD sg13_hv_pmos w=75u l=4u ng=8
xrs7 VDD ss7 VSS rppd w=2u l=83.6u b=0
xms8 sd G ss8 VDD sg13_hv_pmos w=75u l=4u ng=8         $ eight units, 2400 um2 for the matching budget
xrs8 VDD ss8 VSS rppd w=2u l=83.6u b=0

* OUTPUT DEVICE MO
xmo1 od G so1 VDD sg13_hv_pmos w=75u l=4u ng=8         $ unit, matched to xms1
xro1 VDD so1 VSS rppd w=2u l=83.6u b=0
xmo2 od G so2 VDD sg13_hv_pmos w=75u l=4u ng=8
xro2 VDD so2 VSS rppd w=2u l=83.6u b=0
xmo3 od G so3 VDD sg13_hv_pmos w=75u l=4u ng=8
xro3 VDD so3 VSS rppd w=2u l=83.6u b=0
xmo4 od G so4 VDD sg13_hv_pmos w=75u l=4u ng=8
xro4 VDD so4 VSS rppd w=2u l=83.6u b=0
xmo5 od G so5 VDD sg13_hv_pmos w=75u l=4u ng=8
xro5 VDD so5 VSS rppd w=2u l=83.6u b=0
xmo6 od G so6 VDD sg13_hv_pmos w=75u l=4u ng=8
xro6 VDD so6 VSS rppd w=2u l=83.6u b=0
xmo7 od G so7 VDD sg13_hv_pmos w=75u l=4u ng=8
xro7 VDD so7 VSS rppd w=2u l=83.6u b=0
xmo8 od G so8 VDD sg13_hv_pmos w=75u l=4u ng=8         $ eight units, 2400 um2
xro8 VDD so8 VSS rppd w=2u l=83.6u b=0

* CASCODES
* Their drain junctions sit in the n-well on VDD, so a supply ramp pushes
* C dV/dt into IOUT before the bias is up. 500 um keeps that under the final
* current at VIN 0.1 V and still leaves od its headroom at IOUT 2.5 V.
xmsc XD vc sd VDD sg13_hv_pmos w=500u l=1u ng=50       $ l = 1u keeps gm/gds near 700
xmoc OUT vc od VDD sg13_hv_pmos w=500u l=1u ng=50      $ same as xmsc, so sd and od sit alike

* CASCODE BIAS
* xmr senses G, so the bias current follows I(MS) over temperature. xmd0 is
* slightly wider than xmr at the same gate, so it carries about 94% of its
* saturated current and sits in shallow triode at about 0.8 of the Vdsat of
* MS. The dense xmd1 adds its excess Vgs over xmsc on top. Both source
* resistors drop what the units' resistors drop.
xmr na G sr VDD sg13_hv_pmos w=37.5u l=4u ng=4         $ half a unit, branch runs at I(MS)/16
xrr VDD sr VSS rppd w=1u l=83.6u b=0                   $ 21.7 kOhm, twice a unit's
xmna na na VSS VSS sg13_hv_nmos w=2u l=4u ng=1         $ diode for the sensed current
xmnc vc na VSS VSS sg13_hv_nmos w=2u l=4u ng=1         $ 1:1 copy, pulls the bias stack
xmd0 sb G s0 VDD sg13_hv_pmos w=40u l=4u ng=4          $ 40/37.5 of xmr at the same gate and length
xrd0 VDD s0 VSS rppd w=1u l=78.4u b=0                  $ 37.5/40 of xrr
xmd1 vc vc sb VDD sg13_hv_pmos w=8u l=1u ng=1          $ about 8x the density of xmsc, adds the saturation margin

* FLOOR ON I(MS)
* Below the input range the loop would drive G to VDD and lose the cascode
* bias. xmcl pulls G down once it rises above r1, the gate of a replica at
* the floor current's density, so I(MS) stays above about 0.5 uA in every
* state with the bias up. In range it leaks below 2 uA into G, which the OTA
* supplies. xmcv holds vc below r1 in the same way: after PD, the replica
* branch alone would take several us to pull the cascode gates down
* from VDD.
xmnb IB IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1         $ input diode for IB
xmnf r1 IB VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1      $ IB/16, 0.25 uA
xmfr r1 r1 VDD VDD sg13_hv_pmos w=75u l=1u ng=8        $ W/L 75 at 0.25 uA, so MS (W/L 150) floors near 0.5 uA
xmnk gc IB VSS VSS sg13_hv_nmos w=2u l=16u ng=1        $ IB/4, 1 uA through the level shifter
xmcd r1 gc gc VDD sg13_hv_pmos w=16u l=1u ng=2         $ level shifter, one threshold below r1
xmcl VSS gc G VDD sg13_hv_pmos w=64u l=1u ng=8         $ 4x xmcd: 4 uA at G = r1, enough for the OTA's 6 uA at 15 mV more
xmcv VSS gc vc VDD sg13_hv_pmos w=16u l=1u ng=2        $ as xmcd, off while vc sits below r1

* Below the input range MS falls under its pedestal and sd and od collapse.
* xmvu then lifts vc to the xmcv clamp near r1, so that MOC stays off with IOUT
* at 2.5 V and cannot carry current back from the output into od.
xmvu vc sd VDD VDD sg13_hv_pmos w=1u l=8u ng=1          $ off while sd sits within a threshold of VDD

* PEDESTAL REFERENCE
* The copy is four diode-sized devices, two in series and two in parallel: the
* same W/L at four times the area, which halves its flicker noise. The stack
* shifts the copy by 1 to 2%, which moves the output offset only.
xmn1a pg IB n1a VSS sg13_hv_nmos w=2u l=4u ng=1        $ series-parallel copy of xmnb
xmn1b n1a IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1       $ copy
xmn1c pg IB n1c VSS sg13_hv_nmos w=2u l=4u ng=1        $ copy
xmn1d n1c IB VSS VSS sg13_hv_nmos w=2u l=4u ng=1       $ copy
xmp1 pg pg p1 VDD sg13_hv_pmos w=20u l=4u ng=2         $ turnaround diode, 4 uA
xrp1 VDD p1 VSS rppd w=0.5u l=200u b=0                 $ about 100 kOhm, 0.4 V of degeneration
xmp2 ng pg p2 VDD sg13_hv_pmos w=20u l=4u ng=2         $ 1:1 copy into the sink reference
xrp2 VDD p2 VSS rppd w=0.5u l=200u b=0                 $ as xrp1

* PEDESTAL SINKS
* Five equal units, each a long NMOS on its own 200 kOhm segment (0.8 V drop
* at 4 uA): one as the reference diode, two on sd and two on od. Equal
* pedestals cancel in the output, and so does the noise of their shared
* reference. They keep I(MS) at 8 uA or more, which the loop gain at the
* bottom of the THD swing needs; each unit costs about 2 nV/rtHz of noise.
xmkr ng ng nkr VSS sg13_hv_nmos w=4u l=8u ng=1         $ reference unit, l = 8u for low flicker
xrkr nkr VSS VSS rppd w=0.5u l=390u b=0                $ 200 kOhm, larger would starve xmp2 at 3.0 V
xmks1 sd ng nks1 VSS sg13_hv_nmos w=4u l=8u ng=1       $ sink on sd
xrks1 nks1 VSS VSS rppd w=0.5u l=390u b=0              $ unit segment
xmks2 sd ng nks2 VSS sg13_hv_nmos w=4u l=8u ng=1
xrks2 nks2 VSS VSS rppd w=0.5u l=390u b=0
xmko1 od ng nko1 VSS sg13_hv_nmos w=4u l=8u ng=1       $ sink on od
xrko1 nko1 VSS VSS rppd w=0.5u l=390u b=0              $ unit segment
xmko2 od ng nko2 VSS sg13_hv_nmos w=4u l=8u ng=1
xrko2 nko2 VSS VSS rppd w=0.5u l=390u b=0

* POWER-DOWN CLAMPS
xpcp pg PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1        $ turnaround gates to VDD
xncg ng PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1         $ sink gates to VSS
xpcv vc PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1        $ cascode gate to VDD
xpcg gc PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1        $ floor clamp off
xncb IB PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1         $ IB diode gate to VSS
xnca na PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1         $ replica diode gate to VSS

.ends vic_mirror
