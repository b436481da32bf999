phase case: fb lags ref by 7 ps
Vref ref 0 PULSE(0 0.7 1n 15p 15p 1.985n 4n)
Vfb fb 0 PULSE(0 0.7 1.007n 15p 15p 1.985n 4n)
Rref ref 0 1k
Rfb fb 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 100p 42n 0 1n
wrdata phase_lag_7ps.txt v(ref) v(fb)
unset wr_singlescale
unset wr_vecnames
wrdata phase_lag_7ps_pairs.txt v(ref) v(fb)
.endc
.end
