* VG2 node after a VG1 step, against the length of the power bench
.param r2=250e3 r3=1e6 fpole=50e3
.param rth={r2*r3/(r2+r3)}
.param cbypass={1/(6.283185307*fpole*rth)}
.csparam tau={rth*cbypass}
.csparam rth={rth}

* SUPPLY AND FAST VG1 STEP
vdd vdd 0 dc 2.5
vvg1 vg1 0 pwl(0 1.0 1n 1.0 2n 1.3)

* VG2 STARTED AT ITS QUIESCENT VALUE
r2 vdd vg2 {r2}
r3 vg2 vg1 {r3}
cbypass vg2 sense {cbypass} ic=2.2
vsense sense 0 dc 0

* VG2 PRESET TO ITS SETTLED VALUE
r2p vdd vg2p {r2}
r3p vg2p vg1 {r3}
cbypassp vg2p sensep {cbypass} ic=2.26
vsensep sensep 0 dc 0

.control
set num_threads=1
tran 1n 20u 0 1n uic
meas tran vg2_90ns find v(vg2) at=90n
meas tran vg2_240ns find v(vg2) at=240n
meas tran vg2_20us find v(vg2) at=20u
meas tran icap find i(vsense) at=90n
meas tran icap_preset find i(vsensep) at=90n
let vg2_final = 1.3 + (2.5 - 1.3)*0.8
let settled_pct = 100*(vg2_90ns - 2.2)/(vg2_final - 2.2)
let missing_mv = 1000*(vg2_final - vg2_90ns)
let settled_240_pct = 100*(vg2_240ns - 2.2)/(vg2_final - 2.2)
let missing_240_mv = 1000*(vg2_final - vg2_240ns)
let tau_us = 1e6*tau
let offset_mv = 1000*icap*rth
let offset_preset_mv = 1000*icap_preset*rth
echo "tau_us = $&tau_us"
echo "vg2_final_v = $&vg2_final"
echo "settled_at_90ns_pct = $&settled_pct"
echo "missing_at_90ns_mv = $&missing_mv"
echo "settled_at_240ns_pct = $&settled_240_pct"
echo "missing_at_240ns_mv = $&missing_240_mv"
echo "implied_offset_mv = $&offset_mv"
echo "implied_offset_preset_mv = $&offset_preset_mv"
.endc
.end
