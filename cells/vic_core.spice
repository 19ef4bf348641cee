.include vic_ccii.spice
.include vic_ota.spice
.include vic_mirror.spice
.include vic_rconv.spice

.subckt vic_core VDD VSS VIN IOUT RGND GO GM XN XS PD PDB IB_CCII IB_OTA IB_MIR

* Both loop nodes come out as port pairs, so a loop bench can break them and
* a swapped or shorted wire between the cells fails LVS. GO/GM is the OTA
* output and the gate bus of the supply mirror (net g), and XN/XS is the
* resistor node and the conveyor's sense input (net x).
xccii VDD VSS VIN XN XS z IOUT IB_CCII PD PDB vic_ccii
xota VDD VSS z GO IB_OTA PD PDB vic_ota
xmir VDD VSS GM XN IOUT IB_MIR PD PDB vic_mirror
xres XN RGND VSS vic_rconv

* CG
* Compensation capacitor on g, returned to VDD so that supply steps move the
* gate and source of MS together. 4.7 pF on top of the 14 pF of gate bus
* keeps the crossover at the largest gm(MS) below the non-dominant poles that
* the drawn conveyor brings (about 4 deg of margin without it, extracted).
xcg GM VDD cap_cmim w=56u l=56u
.ends vic_core
