cisquad4 node totals at each section's BP and LP
* IREF is trimmed as in c4_ac.sp. Each section's resonance (where its own BP phase crosses zero) is
* then taken again with 0.5 pF added at one node at a time: f0 goes as 1/sqrt(C_BP C_LP), so a node's
* total is 0.5 pF / ((f0/f0')^2 - 1). Each total holds C1 or C2 and everything else that the node carries
* (lead capacitor share, gates, wiring, the next stage). The probe capacitor is a bench element, not the kit's.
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

* PROBE CAPACITORS
cprobe_bp_a bp_a 0 0
cprobe_lp_a xdut.lp_a 0 0
cprobe_bp bp 0 0
cprobe_lp lp 0 0

.control
set num_threads=1

* TRIM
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

* RESONANCES
* run 0 bare, then 0.5 pF at BP_A, LP_A, BP and LP in turn; each result is kept in a variable, since
* every sweep makes a new plot
foreach run 0 1 2 3 4
  alter cprobe_bp_a = 0
  alter cprobe_lp_a = 0
  alter cprobe_bp = 0
  alter cprobe_lp = 0
  if $run eq 1
    alter cprobe_bp_a = 0.5p
  end
  if $run eq 2
    alter cprobe_lp_a = 0.5p
  end
  if $run eq 3
    alter cprobe_bp = 0.5p
  end
  if $run eq 4
    alter cprobe_lp = 0.5p
  end
  ac dec 400 500k 8meg
  let phase_a = ph(v(bp_a)/v(in))
  let phase_b = ph(v(bp)/v(bp_a))
  meas ac x_fa when phase_a=0
  meas ac x_fb when phase_b=0
  set fa$run = $&x_fa
  set fb$run = $&x_fb
end

* FIGURES
let c_bp_a_pf = 0.5/(($fa0/$fa1)^2 - 1)
let c_lp_a_pf = 0.5/(($fa0/$fa2)^2 - 1)
let c_bp_pf = 0.5/(($fb0/$fb3)^2 - 1)
let c_lp_pf = 0.5/(($fb0/$fb4)^2 - 1)
let total_ratio = sqrt(c_bp_pf*c_lp_pf/(c_bp_a_pf*c_lp_a_pf))
let f0_ratio = $fa0/$fb0
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
echo "c_bp_a_pf = $&c_bp_a_pf"
echo "c_lp_a_pf = $&c_lp_a_pf"
echo "c_bp_pf = $&c_bp_pf"
echo "c_lp_pf = $&c_lp_pf"
echo "total_ratio = $&total_ratio"
echo "f0_ratio = $&f0_ratio"
.endc
.end
