cisquad4 model: the transistor cascade's response with its centre trimmed to 2.0 MHz
* Run by cisquad.model4_bench, which adds the corner's models and cells after this line and writes
* model4_dut.spice: the cascade from its own port line, every control held low (powered, both sections
* filters), and the next-stage gates on LP, BP and HP. IREF is trimmed as in the cascade's AC bench, until the
* geometric mean of the -3 dB edges from IN to BP is 2.0 MHz; the last sweep goes to the bench, which takes
* each section's centre from its own input to its own BP, and the IREF to model4_operating.spice.
.include cells/cisquad4.spice
.include benches/fixture.spice
.include model4_dut.spice
.param iref=10u

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* SOURCE
vsrc src 0 dc {vmid} ac 1
rsrc src in 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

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
let in_re = real(v(in))
let in_im = imag(v(in))
let bp_a_re = real(v(bp_a))
let bp_a_im = imag(v(bp_a))
let bp_re = real(v(bp))
let bp_im = imag(v(bp))
wrdata model4_ac.txt in_re in_im bp_a_re bp_a_im bp_re bp_im
echo ".param iref=$&iset" > model4_operating.spice
.endc
.end
