* rhigh and rppd resistance, res_typ at 27 C
.lib cornerRES.lib res_typ

* DEVICES UNDER TEST
vhigh high 0 0.01
xhigh high 0 0 rhigh w=0.5e-6 l=20e-6
vppd ppd 0 0.01
xppd ppd 0 0 rppd w=0.5e-6 l=20e-6

.control
set num_threads=1
option temp=27
op
let rhigh_typ_27c_ohm = -0.01/i(vhigh)
echo "rhigh_typ_27c_ohm = $&rhigh_typ_27c_ohm"
let rppd_typ_27c_ohm = -0.01/i(vppd)
echo "rppd_typ_27c_ohm = $&rppd_typ_27c_ohm"
.endc
.end
