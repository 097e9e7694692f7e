* common-mode swing after a kick, old and new decay windows
.param fmode=10e9 start=0.05 tdirect=50e-12

* DIRECT RESPONSE PLUS A MODE THAT GROWS, HOLDS OR DECAYS
bgrow grow 0 v = (time/tdirect)*exp(1 - time/tdirect) + start*exp(time/10e-9)*sin(6.283185307*fmode*time)
bhold hold 0 v = (time/tdirect)*exp(1 - time/tdirect) + start*sin(6.283185307*fmode*time)
bdecay decay 0 v = (time/tdirect)*exp(1 - time/tdirect) + start*exp(-time/2e-9)*sin(6.283185307*fmode*time)

.control
set num_threads=1
tran 1p 20n 0 1p
foreach mode grow hold decay
  let swing = abs(v($mode))
  meas tran first max swing from=0 to=1n
  meas tran window45 max swing from=4n to=5n
  meas tran window510 max swing from=5n to=10n
  meas tran window1520 max swing from=15n to=20n
  let decay_ratio = window45/first
  let late_ratio = window1520/window510
  echo "$mode cm_decay_ratio = $&decay_ratio"
  echo "$mode cm_late_ratio = $&late_ratio"
end
.endc
.end
