vic_rconv block bench: resistance over 0.1 to 1.1 V and capacitance at TOP

xdut top bot 0 vic_rconv
vtop top 0 dc 0.6 ac 1
vbot bot 0 0

.control
save i(vtop) i(vbot)

* RESISTANCE
* The current is read at BOT, so leakage from the body to VSS stays out of it.
dc vtop 0.1 1.1 1.0
let ibot = i(vbot)
let r_kohm = 1e-3 * (1.1 - 0.1) / (ibot[1] - ibot[0])
echo "r_kohm = $&r_kohm"

* CAPACITANCE AT TOP
* BOT is held at 0 V as in the macro, so the figure is the lumped capacitance
* at TOP plus about a third of the body's distributed one.
* At 1 MHz the phase at TOP is still about 0.1 degree.
ac lin 1 1meg 1meg
let c_top_ff = -1e15 * imag(i(vtop)) / (2 * pi * 1e6)
echo "c_top_ff = $&c_top_ff"
.endc
.end
