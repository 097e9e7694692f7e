* Mb1 drain path, Vbias ripple to VG1 at 1 MHz against Mb1 V_DS
.lib cornerMOShv.lib mos_tt

.param vgate=1.8

* BIAS
vbias vbias 0 dc 1.5 ac 1
vgate gate 0 dc {vgate}

* MB1 AND VG1 LOAD
* rpull stands for the VG1 pull-down in parallel with R3, whose far end the
* VG2 bypass holds at 1 MHz. The gate is swept as a DC stand-in for the larger
* mean current of Mb1 under drive.
xmb1 vbias gate vg1 0 sg13_hv_nmos w=10u l=2u ng=1
rpull vg1 0 100k

.control
set num_threads=1
option temp=27
foreach vg 1.8 1.9 2.0 2.1 2.2 2.3 2.4 2.5
  alter vgate dc = $vg
  op
  let vds = v(vbias) - v(vg1)
  echo "vgate = $vg  vg1_v = $&v(vg1)  mb1_vds_v = $&vds"
  ac lin 1 1meg 1meg
  let rejection = -20*log10(abs(v(vg1)))
  echo "vgate = $vg  drain_path_rejection_db = $&rejection"
end
.endc
.end
