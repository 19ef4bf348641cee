vic_ota block bench: transconductance from INP to OUT at the balance point

.param vhold={vdd-0.9}

* SUPPLY, BIAS AND POWER-DOWN
vdd vdd 0 {vdd}
ib vdd ib dc 4u
vpd pd 0 0
vpdb pdb 0 {vdd}

* INPUT
* Through 100 kOhm, so that the window clamp's leakage at zz moves INP as in
* the macro.
vin src 0 1.0
rin src inp 100k

* OUTPUT
* 14 pF of gate bus to VDD, as two MIMs because one may not exceed 5625 um2.
* OUT is held 0.9 V below VDD through 100 Ohm, so the current into the hold
* source is the OTA's output current.
xcload1 out vdd cap_cmim w=68.3u l=68.3u
xcload2 out vdd cap_cmim w=68.3u l=68.3u
rhold out hold 100
vhold hold 0 {vhold}

xdut vdd 0 inp out ib pd pdb vic_ota

.control
save v(inp) v(xdut.zref) i(vhold)

* TRANSCONDUCTANCE
* The sweep crosses the balance, where the OTA's output current is zero and
* where the loop holds it. The slope is taken against V(INP), not the source.
dc vin 0.5 1.5 1m
let iout = i(vhold)
let gm = deriv(iout) / deriv(v(inp))
meas dc inp_bal find v(inp) when iout=0 cross=1
meas dc zref_bal find v(xdut.zref) when iout=0 cross=1
meas dc gm_bal find gm when iout=0 cross=1
let inp_bal_mv = 1e3 * inp_bal
let offset_mv = 1e3 * (inp_bal - zref_bal)
let gm_us = 1e6 * gm_bal
echo "inp_bal_mv = $&inp_bal_mv"
echo "offset_mv = $&offset_mv"
echo "gm_us = $&gm_us"
.endc
.end
