* loop: the macro with Tian's probes at g (GO/GM) and at x (XN/XS)
vdd vdd 0 {vdd}
vinsrc vinsrc 0 {vin}
rin vinsrc vin 1k
vpd pd 0 0
vhold outsrc 0 {vout}
rout outsrc iout 100
cout iout 0 5p
xmacro vdd 0 vin iout pd 0 go gm xn xs vic_open

* PROBES
* The runs switch the injections on.
vprobe_g go gm dc 0 ac 0
iprobe_g 0 go dc 0 ac 0
vprobe_x xn xs dc 0 ac 0
iprobe_x 0 xn dc 0 ac 0
