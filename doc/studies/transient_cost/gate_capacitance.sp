gate and drain capacitance of cascode_core at 24 GHz, ports held at bias
* Give the core netlist (schematic or extracted) as the second file on the ngspice command line.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.temp 27
Vgp gp 0 dc 0.9 ac 1
Vgn gn 0 dc 0.9
Vg2 vg2 0 2.3
Vdp dp 0 dc 2.5
Vdn dn 0 dc 2.5
X1 gp gn vg2 dp dn 0 cascode_core
.control
set num_threads=1
op
print i(vdp) v(x1.d1p)
ac lin 1 24g 24g
let cin_ff = 1e15*imag(-i(vgp))/(2*pi*24e9)
print cin_ff
alter vgp acmag=0
alter vdp acmag=1
ac lin 1 24g 24g
let cout_ff = 1e15*imag(-i(vdp))/(2*pi*24e9)
print cout_ff
.endc
.end
