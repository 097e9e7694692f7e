transient_point: cost of a transient time point of pa_driver between its transformers

* The sizing runs this deck on each candidate stage, as it runs sparam.sp: it
* puts the corner, the supply, transformer.spice and the stage with ideal bias
* in place of pa_driver. The stage is driven at 24 GHz from a 100 ohm
* differential source, well below compression, into a 100 ohm differential
* load, for 400 ps at the 2 ps step of the power runs. The sizing counts the
* Newton iterations a point and prices each at a fixed processor time a
* finger to get the cost of a 2 ns step; the processor time measured here is
* reported beside it.

* SOURCE AND LOAD
.param freq=24g pav_dbm=-20 rsource=100 rload=100
.param vsource={sqrt(8*rsource*1e-3*pow(10, pav_dbm/10))}
Vsrcp srcp 0 SIN(0 {vsource/2} {freq})
Vsrcn srcn 0 SIN(0 {-vsource/2} {freq})
Rsrcp srcp in_p {rsource/2}
Rsrcn srcn in_n {rsource/2}
Rloadp out_p 0 {rload/2}
Rloadn out_n 0 {rload/2}

* TRANSFORMERS
Xin in_p in_n gp gn vg1 xfmr_in
Xout dp dn out_p out_n vdd xfmr_out

* SUPPLY
Vdd vdd 0 {vdd}

* DEVICE UNDER TEST
Xdut gp gn vg1 dp dn vg2 vdd 0 pa_driver

.control
set num_threads=1

* rusage gives the iterations and the processor time of the transient, with
* its operating point.
tran 2p 400p 0 2p
rusage all

* Zeros first, so that a run with no transient plot still trips the check.
let tran_points = 0
let time_end = 0
let tran_points = length(time)
let time_end = time[tran_points - 1]
if time_end < 399.9e-12
  echo "ERROR: transient stopped at $&time_end s"
  quit 1
end
echo "tran_points = $&tran_points"
quit 0
.endc
.end
