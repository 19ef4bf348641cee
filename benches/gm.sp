* gm: slope of IOUT over VIN = 0.1 to 1.1 V against 1/R of the run's own resistor
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix about ten times faster than Sparse,
* and its gmin stepping reaches the operating point where Sparse fell back to
* a transient.
.option klu

.param vout=1.6

vdd vdd 0 {vdd}
vin vinsrc 0 0.6
rin vinsrc vin 1k
vpd pd 0 0
vout outsrc 0 {vout}
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
dc vin 0.1 1.1 0.1
set wr_vecnames
wrdata gm.txt v(vin) i(vout) i(vrgnd) v(xdut.x)
let vx = v(vin)
let iout = i(vout)
let ir = i(vrgnd)
let vr = v(xdut.x) - v(rgnd)

* LEAST-SQUARES SLOPES
let gm = (mean(vx * iout) - mean(vx) * mean(iout)) / (mean(vx * vx) - mean(vx) * mean(vx))
let conductance = (mean(vr * ir) - mean(vr) * mean(ir)) / (mean(vr * vr) - mean(vr) * mean(vr))
let gm_err_pct = 100 * abs(gm / conductance - 1)
let ioffset_na = 1e9 * (mean(iout) - gm * mean(vx))
let r_kohm = 1e-3 / conductance

* The sweep continues from the operating point that ngspice finds by itself
* (gmin stepping on the schematic, its transient fallback on the extracted
* core). A dead bias would leave IOUT near zero at VIN = 0.1 V, so its value
* shows that the sweep starts from the running state.
let i_first_ua = 1e6 * iout[0]
print gm_err_pct ioffset_na r_kohm i_first_ua
.endc
.end
