* noise: input-referred noise at 10 kHz, input at 0.6 V
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

vdd vdd 0 {vdd}
vin vinsrc 0 dc 0.6 ac 1
rin vinsrc vin 1k
vpd pd 0 0
vout outsrc 0 1.6
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

* Noiseless sensing: the output current is read as a voltage of 1 V per A
* by a controlled source, which adds no noise.
hsense sense 0 vout 1
rsense sense 0 1g

.control
noise v(sense) vin dec 10 1k 100k
setplot noise1
* ngspice has no measure on noise; 10 kHz is the eleventh point of the sweep.
let f_khz = frequency[10] / 1e3
let vn_nv = 1e9 * inoise_spectrum[10]
print f_khz vn_nv
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
