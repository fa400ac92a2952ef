two RLC band-passes in series at 2.391 and 1.673 MHz, Q 2.874: a fourth-order Butterworth band-pass
* The sweep of cisquad.model4_bench's cascade deck in its form: IN behind 1 kohm, section A from IN to BP_A,
* a unity buffer, section B from there to BP. Each a series RLC with its output across R: w0 = 1/sqrt(L C),
* Q = w0 L / R; together centred on 2.0 MHz with a 1.0 MHz bandwidth.
vsrc src 0 dc 0 ac 1
rsrc src in 1k
la in na 44.3079u
ca na bp_a 100p
ra bp_a 0 231.637
eb nb 0 bp_a 0 1
lb nb mb 90.5064u
cb mb bp 100p
rb bp 0 331.061
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 300k 15meg
let in_re = real(v(in))
let in_im = imag(v(in))
let bp_a_re = real(v(bp_a))
let bp_a_im = imag(v(bp_a))
let bp_re = real(v(bp))
let bp_im = imag(v(bp))
wrdata model4_ac.txt in_re in_im bp_a_re bp_a_im bp_re bp_im
.endc
.end
