* thd: 100 kHz, 500 mV peak about 0.6 V, output at 1.6 V, coherently sampled
.include ../cells/vic_bias.spice
.include ../cells/vic.spice

* KLU factors the extracted core's matrix faster than Sparse.
.option klu

vdd vdd 0 {vdd}
vin vinsrc 0 dc 0.6 sin(0.6 0.5 100k)
rin vinsrc vin 1k
vpd pd 0 0
vout outsrc 0 1.6
rout outsrc iout 100
cout iout 0 5p
vrgnd rgnd 0 0
xdut vdd 0 vin iout pd rgnd vic

.control
* Four periods to settle, then eight whole periods analysed. Against 5 ns
* steps, 10 ns moved THD by less than 0.01 dB (schematic, tt and slow).
tran 10n 120u 0 10n
wrdata thd.txt i(vout)
.endc
.end
