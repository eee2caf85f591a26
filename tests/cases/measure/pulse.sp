ideal pulse of 3.25 us at half supply
vdd vdd 0 1.8
vpulse out 0 pulse(0 1.8 1.2u 5n 5n 3.245u 20u)
rload out 0 100k

.control
tran 50n 6u
set wr_singlescale
set wr_vecnames
wrdata pulse.dat v(vdd) v(out)
.endc
.end
