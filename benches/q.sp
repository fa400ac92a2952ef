cisquad BP Q with the centre frequency trimmed to 2.0 MHz
* IREF is trimmed by AC until the BP phase crosses zero at 2.0 MHz; the last sweep goes to
* cisquad.post for the centre frequency and the -3 dB bandwidth.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u ftrim=2meg
.csparam ftrim_hz = {ftrim}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 0
vsrc src 0 dc {vmid} ac 1
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

* TRIM
* f0 goes as IREF^k with k near 0.55, so each step scales IREF by (2 MHz/f0)^1.8
let iset = 10e-6*(ftrim_hz/2e6)^1.8
let step = 0
while step < 6
  alterparam iref = $&iset
  reset
  ac dec 100 300k 15meg
  meas ac x_fc when vp(bp)=0
  let iset = iset * (ftrim_hz/x_fc)^1.8
  let step = step + 1
end

* SWEEP
alterparam iref = $&iset
reset
ac dec 400 300k 15meg
set wr_singlescale
set wr_vecnames
wrdata q_ac.txt vm(bp)
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
.endc
.end
