vdga_core DC offsets at the outputs, whole circuit in filter mode
* Own row (mismatch, samples = 30 at typical): bp_off_mv = BP - VCM, which is gmB's input-referred offset
* (the LP integrator forces gmB's output current to zero); lp_off_mv = LP - VCM (gmA's offset and gmB's
* through gmQ + 1/R1); hp_off_mv = HP - VCM. IREF = 13.5 uA (2.0 MHz at typical), IN at VDDA/2 through 1 kohm.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=13.5u
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror
vpd pd 0 0
vte te 0 0
vsrc src 0 dc {vmid}
rsrc src in 1k
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load
.control
set num_threads=1
op
let bp_off_mv = (v(bp)-v(xdut.vcm))*1000
let lp_off_mv = (v(lp)-v(xdut.vcm))*1000
let hp_off_mv = (v(hp)-v(xdut.vcm))*1000
echo "bp_off_mv = $&bp_off_mv"
echo "lp_off_mv = $&lp_off_mv"
echo "hp_off_mv = $&hp_off_mv"
.endc
.end
