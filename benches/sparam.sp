sparam: S-parameters of pa_driver between floating 100 ohm ports

* The deck holds no models, corner or supply value: signoff supplies them, and
* so does the sizing, which also puts its stage with ideal bias in place of
* pa_driver. The transformer subcircuits come from models/transformer.spice.

* PORTS
* Each port floats across the outer ends of a transformer. One 1 Gohm resistor
* at each port gives its winding the DC path that a floating winding lacks.
Vport1 in_p in_n dc 0 ac 1 portnum 1 z0 100
Vport2 out_p out_n dc 0 ac 1 portnum 2 z0 100
Rdc1 in_n 0 1g
Rdc2 out_n 0 1g

* TRANSFORMERS
Xin in_p in_n gp gn vg1 xfmr_in
Xout dp dn out_p out_n vdd xfmr_out

* SUPPLY
Vdd vdd 0 {vdd}

* DEVICE UNDER TEST
Xdut gp gn vg1 dp dn vg2 vdd 0 pa_driver

.control
set num_threads=1

* OPERATING POINT
op
let vd1p_v = v(xdut.d1p)
let vd1n_v = v(xdut.d1n)
let idd_ma = -1e3*i(vdd)
echo "vd1p_v = $&vd1p_v"
echo "vd1n_v = $&vd1n_v"
echo "idd_ma = $&idd_ma"

* S-PARAMETERS, 1 TO 50 GHZ IN 0.25 GHZ STEPS
sp lin 197 1g 50g
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
quit 0
.endc
.end
