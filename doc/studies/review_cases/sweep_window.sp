* least-power pair inside a 1 dB gain window, one lv finger at tt
.lib cornerMOSlv.lib mos_tt

* DEVICE
* gm stands in for the gain at low drive, and the drain current for DC power.
vd d 0 dc 1.2
vg g 0 dc 1.0
xcs d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 rfmode=1

.control
set num_threads=1
option temp=27
dc vg 0.5 1.2 0.001
let id = -i(vd)
let gm = deriv(id)
meas dc gm_q find gm when v(g)=1.0
meas dc id_q find id when v(g)=1.0
let gm_1db = gm_q*10^(-1/20)
let gm_03db = gm_q*10^(-0.3/20)
meas dc vg1_1db find v(g) when gm=gm_1db cross=1
meas dc vg1_03db find v(g) when gm=gm_03db cross=1
meas dc id_1db find id when v(g)=vg1_1db
meas dc id_03db find id when v(g)=vg1_03db
let dip_1db_mv = 1000*(1.0 - vg1_1db)
let dip_03db_mv = 1000*(1.0 - vg1_03db)
let saving_1db_pct = 100*(1 - id_1db/id_q)
let saving_03db_pct = 100*(1 - id_03db/id_q)
echo "dip_1db_mv = $&dip_1db_mv"
echo "saving_1db_pct = $&saving_1db_pct"
echo "dip_03db_mv = $&dip_03db_mv"
echo "saving_03db_pct = $&saving_03db_pct"
.endc
.end
