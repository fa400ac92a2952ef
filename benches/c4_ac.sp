cisquad4 band-pass response with the cascade's centre trimmed to 2.0 MHz
* IREF is trimmed by AC until the geometric mean of the cascade's -3 dB edges is 2.0 MHz. Gains are taken
* from IN, after the 1 kohm source; the attenuations are against the passband's maximum. Each section's own
* centre (the geometric mean of its -3 dB edges) and Q are taken from its own input to its own BP: IN to
* BP_A for section A, BP_A to BP for section B. Both sections in filter mode.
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
* BP_A is loaded by section B's input alone
xdut vdda 0 in iref pd te sel lp bp hp bp_a slice cisquad4
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

* TRIM
* the centre goes as IREF^k with k near 0.55, so each step scales IREF by (2 MHz/fc)^1.8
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
ac dec 400 300k 15meg

* CASCADE
let gain_db = db(v(bp)/v(in))
meas ac x_max max gain_db
let drop_db = gain_db - x_max
meas ac x_lo when drop_db=-3.0103 rise=1
meas ac x_hi when drop_db=-3.0103 fall=last
meas ac x_2m find gain_db at=2e6
meas ac x_1m find gain_db at=1e6
meas ac x_4m find gain_db at=4e6

* SECTIONS
let gain_a = mag(v(bp_a)/v(in))
meas ac x_a_max max gain_a
let drop_a = gain_a/x_a_max
meas ac x_a_lo when drop_a=0.70711 rise=1
meas ac x_a_hi when drop_a=0.70711 fall=last
let gain_b = mag(v(bp)/v(bp_a))
meas ac x_b_max max gain_b
let drop_b = gain_b/x_b_max
meas ac x_b_lo when drop_b=0.70711 rise=1
meas ac x_b_hi when drop_b=0.70711 fall=last

* FIGURES
let iref_ua = iset*1e6
let f_lo_mhz = x_lo/1e6
let f_hi_mhz = x_hi/1e6
let fc_mhz = sqrt(x_lo*x_hi)/1e6
let bw_mhz = (x_hi - x_lo)/1e6
let gain_2m_db = x_2m
let gain_max_db = x_max
let gain_2m_rel_db = x_2m - x_max
let att_1m_db = x_max - x_1m
let att_4m_db = x_max - x_4m
let fa_mhz = sqrt(x_a_lo*x_a_hi)/1e6
let qa = sqrt(x_a_lo*x_a_hi)/(x_a_hi - x_a_lo)
let fb_mhz = sqrt(x_b_lo*x_b_hi)/1e6
let qb = sqrt(x_b_lo*x_b_hi)/(x_b_hi - x_b_lo)
echo "iref_ua = $&iref_ua"
echo "f_lo_mhz = $&f_lo_mhz"
echo "f_hi_mhz = $&f_hi_mhz"
echo "fc_mhz = $&fc_mhz"
echo "bw_mhz = $&bw_mhz"
echo "gain_2m_db = $&gain_2m_db"
echo "gain_max_db = $&gain_max_db"
echo "gain_2m_rel_db = $&gain_2m_rel_db"
echo "att_1m_db = $&att_1m_db"
echo "att_4m_db = $&att_4m_db"
echo "fa_mhz = $&fa_mhz"
echo "qa = $&qa"
echo "fb_mhz = $&fb_mhz"
echo "qb = $&qb"
.endc
.end
