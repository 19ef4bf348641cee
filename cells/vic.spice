* The drawn core and the bias cell, which stays a schematic beside it. vic_open
* keeps the core's loop nodes apart for the loop bench; vic joins them.
.subckt vic_open VDD VSS VIN IOUT PD RGND GO GM XN XS
xbias VDD VSS PD pdb ib_ccii ib_ota ib_mir vic_bias
xcore VDD VSS VIN IOUT RGND GO GM XN XS PD pdb ib_ccii ib_ota ib_mir vic_core

* ESTIMATED WIRE LOADS
* The wires from the bias cell to the core are not drawn.
xcw1 pdb VSS cparasitic c=60f
xcw2 PD VSS cparasitic c=30f
xcw3 ib_ccii VSS cparasitic c=10f
xcw4 ib_ota VSS cparasitic c=10f
xcw5 ib_mir VSS cparasitic c=10f
.ends vic_open

.subckt vic VDD VSS VIN IOUT PD RGND
xopen VDD VSS VIN IOUT PD RGND g g x x vic_open
.ends vic
