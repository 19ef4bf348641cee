.subckt vic_rconv TOP BOT VSS

* CONVERSION RESISTOR
* Eight equal 2.5 kOhm rppd segments in series, w = 2 um for matching to the
* kit's sheet model and low self-heating at 55 uA; l = 19.08 um gives 2.5 kOhm
* with the two contact heads at typ.
xr1 TOP n1 VSS rppd w=2u l=19.08u b=0
xr2 n1 n2 VSS rppd w=2u l=19.08u b=0
xr3 n2 n3 VSS rppd w=2u l=19.08u b=0
xr4 n3 n4 VSS rppd w=2u l=19.08u b=0
xr5 n4 n5 VSS rppd w=2u l=19.08u b=0
xr6 n5 n6 VSS rppd w=2u l=19.08u b=0
xr7 n6 n7 VSS rppd w=2u l=19.08u b=0
xr8 n7 BOT VSS rppd w=2u l=19.08u b=0

* END DUMMIES
xrd1 VSS VSS VSS rppd w=2u l=19.08u b=0
xrd2 VSS VSS VSS rppd w=2u l=19.08u b=0
.ends vic_rconv
