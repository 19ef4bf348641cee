vic_ccii block bench: voltage tracking from Y to x and the copy of the follower current to IOFS

xdut vdd 0 y x x z iofs ib 0 vdd vic_ccii

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iib vdd ib dc 4u

* INPUT THROUGH 1 KOHM
vy ysrc 0 dc 0.2
ry ysrc y 1k

* CONVERSION RESISTOR
* Eight rppd segments of 2 um by 19.08 um in series, as drawn in vic_rconv.
vload x r0 0
xr1 r0 r1 0 rppd w=2u l=19.08u b=0
xr2 r1 r2 0 rppd w=2u l=19.08u b=0
xr3 r2 r3 0 rppd w=2u l=19.08u b=0
xr4 r3 r4 0 rppd w=2u l=19.08u b=0
xr5 r4 r5 0 rppd w=2u l=19.08u b=0
xr6 r5 r6 0 rppd w=2u l=19.08u b=0
xr7 r6 r7 0 rppd w=2u l=19.08u b=0
xr8 r7 0 0 rppd w=2u l=19.08u b=0

* Z AND IOFS HELD
vz zsrc 0 dc 1.0
rz zsrc z 100
viofs iofssrc 0 dc 1.6
riofs iofs iofssrc 100

.control
save v(x) v(y) i(vload) i(viofs)
dc vy 0.1 0.3 0.1

* TRACKING AND COPY ERRORS
let track = abs(v(x) - v(y))
let copy = abs(i(viofs) / i(vload) - 1)
let track_mv = 1e3 * vecmax(track)
let copy_err_pct = 100 * vecmax(copy)
let i_load_ua = 1e6 * i(vload)
print v(x) v(y) i_load_ua
echo "track_mv = $&track_mv"
echo "copy_err_pct = $&copy_err_pct"
.endc
.end
