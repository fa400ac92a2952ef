cisquad4 responses with the cascade's centre at 2.0 MHz, for the datasheet
* IREF is trimmed as in c4_ac.sp; the sweep writes the cascade's BP and section A's BP_A, each over IN.
.include cells/cisquad4.spice
.include benches/fixture.spice
.param iref=10u

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 0
vsel sel 0 0
vsrc src 0 dc {vmid} ac 1
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te sel lp bp hp bp_a slice cisquad4
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

* TRIM: the cascade's centre, the geometric mean of its -3 dB edges from IN to BP, to 2.0 MHz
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

* SWEEP
alterparam iref = $&iset
reset
ac dec 100 100k 30meg
let h_bp = vm(bp)/vm(in)
let h_bp_a = vm(bp_a)/vm(in)
set wr_singlescale
set wr_vecnames
wrdata response4.txt h_bp h_bp_a
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
