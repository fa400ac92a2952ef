series RLC band-pass, f0 = 2.0 MHz, Q = 2, for the measurement tests
* w0 = 1/sqrt(L C), Q = sqrt(L/C)/R; output across R
v1 in 0 dc 0 ac 1
l1 in a 63.326u
c1 a out 100p
r1 out 0 397.89
.control
set num_threads=1
ac dec 100 100k 100meg
set wr_singlescale
set wr_vecnames
wrdata rlc_bandpass.txt vm(out)
.endc
.end
