transient cost of cascode_core between lumped transformers
* Give the core netlist (schematic or extracted) as the second file on the
* ngspice command line, so that one deck times both views.

* MODELS
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27

* STIMULUS AND TRANSFORMERS
* The core presents about 12 to 16 fF differential at the gates and 15 fF at
* the drains of the schematic, so the tuned windings are 3 nH end to end rather
* than a few hundred pH, and the small-signal gain of the schematic peaks near
* 23.5 GHz. The extracted drains carry less, so its peak lies higher. The other
* windings are 0.75 nH (2:1 step-up at the input, 1:2 step-down at the output).
* Coupling is 0.7 end to end, each centre-tapped winding has halves coupled at
* 0.5, and every winding has the series resistance of Q = 15 at 24 GHz.
.param freq=24g pav_dbm=-10 rsource=100 rload=100
.param q=15 k=0.7 khalf=0.5
.param lin_p=0.75n lin_s=3n lout_p=3n lout_s=0.75n
.param omega={6.283185307*freq}
.param vsource={sqrt(8*rsource*1e-3*pow(10, pav_dbm/10))}
.param khalf_end={k*sqrt((1+khalf)/2)}

* 100 ohm differential source
Vsrcp srcp 0 SIN(0 {vsource/2} {freq}) ac 0.5
Vsrcn srcn 0 SIN(0 {-vsource/2} {freq}) ac 0.5 180
Rsrcp srcp inp {rsource/2}
Rsrcn srcn inn {rsource/2}

* input transformer
Lin_p inp in_pr {lin_p}
Rin_p in_pr inn {omega*lin_p/q}
Lin_sp gp in_sp {lin_s/(2*(1+khalf))}
Rin_sp in_sp vg1 {omega*lin_s/q/2}
Lin_sn vg1 in_sn {lin_s/(2*(1+khalf))}
Rin_sn in_sn gn {omega*lin_s/q/2}
Kin_pp Lin_p Lin_sp {khalf_end}
Kin_pn Lin_p Lin_sn {khalf_end}
Kin_ss Lin_sp Lin_sn {khalf}

* bias
Vg1 vg1 0 0.9
Vg2 vg2 0 2.3
Vdd vdd 0 2.5

* core
X1 gp gn vg2 dp dn 0 cascode_core

* output transformer
Lout_pp dp out_pp {lout_p/(2*(1+khalf))}
Rout_pp out_pp vdd {omega*lout_p/q/2}
Lout_pn vdd out_pn {lout_p/(2*(1+khalf))}
Rout_pn out_pn dn {omega*lout_p/q/2}
Lout_s outp out_s {lout_s}
Rout_s out_s outn {omega*lout_s/q}
Kout_pp Lout_pp Lout_pn {khalf}
Kout_ps Lout_pp Lout_s {khalf_end}
Kout_ns Lout_pn Lout_s {khalf_end}

* 100 ohm differential load
Rloadp outp 0 {rload/2}
Rloadn outn 0 {rload/2}

.control
set num_threads=1

* SMALL-SIGNAL GAIN
* Transducer gain from the 1 V differential AC source: the available power is
* 1/(8*100) W and the load takes |vout|^2/(2*100) W.
ac lin 161 10g 50g
let gain_db = db(2*(v(outp) - v(outn)))
meas ac ss_gain_24g_db find gain_db at=24e9
let ss_peak_db = vecmax(gain_db)
let ss_peak_ghz = 0
let index = 0
while index < length(gain_db)
  if gain_db[index] >= ss_peak_db
    let ss_peak_ghz = frequency[index]/1e9
  end
  let index = index + 1
end
echo "ss_gain_24g_db = $&ss_gain_24g_db"
echo "ss_peak_db = $&ss_peak_db"
echo "ss_peak_ghz = $&ss_peak_ghz"

* RUN
rusage
tran 1p 5n 0 2p
rusage all

* CONVERGENCE
* Zeros first, so that a run with no transient plot still trips the check.
let time_points = 0
let time_end = 0
let time_points = length(time)
let time_end = time[time_points - 1]
if time_end < 4.999e-9
  echo "ERROR: transient stopped at $&time_end s"
  quit 1
end

* SANITY FIGURES, LAST 24 CYCLES
let vout = v(outp) - v(outn)
let pload = (v(outp)^2 + v(outn)^2)/50
meas tran vout_pp pp vout from=4n to=5n
meas tran pout_w avg pload from=4n to=5n
meas tran idd_a avg i(vdd) from=4n to=5n
meas tran vd1p_v avg v(x1.d1p) from=4n to=5n
let vout_amp = vout_pp/2
let pout_dbm = 10*log10(pout_w/1e-3)
let idd_ma = -1e3*idd_a

echo "time_points = $&time_points"
echo "vout_amp_v = $&vout_amp"
echo "pout_dbm = $&pout_dbm"
echo "idd_ma = $&idd_ma"
echo "vd1p_mean_v = $&vd1p_v"
quit 0
.endc
.end
