cisquad4 BP gain settling after power-down is released, tone at the cascade's centre
* IREF is trimmed by AC so that the cascade's centre (the geometric mean of its -3 dB edges) is 2.0 MHz.
* The transient starts powered down (PD high at the operating point), PD falls at 1 us with a 25 mV tone at
* 2.0 MHz at IN, and cisquad.post times BP into 1 dB of its final swing, as for CISQUAD.
.include cells/cisquad4.spice
.include benches/fixture.spice
.param iref=10u pdstart=0

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 pwl(0 {vdd*pdstart} 1u {vdd*pdstart} 1.002u 0)
vte te 0 0
vsel sel 0 0
vsrc src 0 dc {vmid} ac 1 sin({vmid} 25m 2meg)
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te sel lp bp hp bp_a slice cisquad4
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

* TRIM: the cascade's centre, the geometric mean of its -3 dB edges from IN to BP, to 2.0 MHz; the centre
* goes as IREF^k with k near 0.55, so each step scales IREF by (2 MHz/fc)^1.8
let iset = 10e-6
let step = 0
while step < 6
  alterparam iref = $&iset
  reset
  ac dec 200 300k 15meg
  let gain_db = db(v(bp)/v(in))
  meas ac x_max max gain_db
  let drop_db = gain_db - x_max
  meas ac x_lo when drop_db=-3.0103 rise=1
  meas ac x_hi when drop_db=-3.0103 fall=last
  let iset = iset * (2e6/sqrt(x_lo*x_hi))^1.8
  let step = step + 1
end
alterparam iref = $&iset
reset

* RELEASE FROM POWER-DOWN
alterparam pdstart = 1
reset
save v(bp)
tran 1n 14u 0 2n
set wr_singlescale
set wr_vecnames
wrdata settle_tran.txt v(bp)
echo 2e6 > settle_tone.txt
echo 1.001e-6 > settle_release.txt
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
