* rhigh and rppd resistance, res_bcs at -40 C and 85 C
.lib cornerRES.lib res_bcs

* DEVICES UNDER TEST
vhigh high 0 0.01
xhigh high 0 0 rhigh w=0.5e-6 l=20e-6
vppd ppd 0 0.01
xppd ppd 0 0 rppd w=0.5e-6 l=20e-6

.control
set num_threads=1
option temp=-40
op
let rhigh_bcs_m40c_ohm = -0.01/i(vhigh)
echo "rhigh_bcs_m40c_ohm = $&rhigh_bcs_m40c_ohm"
let rppd_bcs_m40c_ohm = -0.01/i(vppd)
echo "rppd_bcs_m40c_ohm = $&rppd_bcs_m40c_ohm"
option temp=85
op
let rhigh_bcs_85c_ohm = -0.01/i(vhigh)
echo "rhigh_bcs_85c_ohm = $&rhigh_bcs_85c_ohm"
let rppd_bcs_85c_ohm = -0.01/i(vppd)
echo "rppd_bcs_85c_ohm = $&rppd_bcs_85c_ohm"

* HOT AGAINST COLD
let rejection_loss_hot_db = 20*log10(op1.rhigh_bcs_m40c_ohm/op2.rhigh_bcs_85c_ohm)
echo "rejection_loss_hot_db = $&rejection_loss_hot_db"

* THREE PATHS IN PHASE
let sum_32_db = 20*log10(3*10^(-32/20))
let sum_36_db = 20*log10(3*10^(-36/20))
echo "sum_32_db = $&sum_32_db"
echo "sum_36_db = $&sum_36_db"
.endc
.end
