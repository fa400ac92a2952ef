cisquad model: the blocks around C1, C2, R1 and R2 at the operating point
* Run by cisquad.model_bench after model_filter.sp. cisquad_active is the top cell with C1, C2, R1 and R2
* taken out and its vcm net brought out, so that BP, LP and HP can be held and driven; every other block and
* wire load stays. AC at 1 kHz and at the centre: what each output takes for a volt at each port, and how
* far VCM moves, in filter mode and then in test mode; a current into VCM gives the buffer's impedance.
.include benches/fixture.spice
.include model_operating.spice
.include model_active.spice
.param te_on=0
.csparam fc = {fop}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 {te_on*vdd}
vsrc src 0 dc {vmid} ac 0
rsrc src in 1k

* BLOCKS AND LOADS, OUTPUTS HELD AT MID-RAIL
xdut vdda 0 in iref pd te lp bp hp slice vcm cisquad_active
ivcm 0 vcm dc 0 ac 0
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load
vbp bp 0 dc {vmid} ac 0
vlp lp 0 dc {vmid} ac 0
vhp hp 0 dc {vmid} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IN DRIVEN: GMA TO BP AND HP
alter @vsrc[acmag]=1
ac lin 3 1k $&fc
let bp_re = real(i(vbp))
let bp_im = imag(i(vbp))
let lp_re = real(i(vlp))
let lp_im = imag(i(vlp))
let hp_re = real(i(vhp))
let hp_im = imag(i(vhp))
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
wrdata model_drive_in.txt bp_re bp_im lp_re lp_im hp_re hp_im vcm_re vcm_im
alter @vsrc[acmag]=0

* BP DRIVEN: GMB TO LP, BP ADMITTANCE
alter @vbp[acmag]=1
ac lin 3 1k $&fc
let bp_re = real(i(vbp))
let bp_im = imag(i(vbp))
let lp_re = real(i(vlp))
let lp_im = imag(i(vlp))
let hp_re = real(i(vhp))
let hp_im = imag(i(vhp))
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
wrdata model_drive_bp.txt bp_re bp_im lp_re lp_im hp_re hp_im vcm_re vcm_im
alter @vbp[acmag]=0

* LP DRIVEN: GMA'S SECOND INPUT, LP ADMITTANCE
alter @vlp[acmag]=1
ac lin 3 1k $&fc
let bp_re = real(i(vbp))
let bp_im = imag(i(vbp))
let lp_re = real(i(vlp))
let lp_im = imag(i(vlp))
let hp_re = real(i(vhp))
let hp_im = imag(i(vhp))
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
wrdata model_drive_lp.txt bp_re bp_im lp_re lp_im hp_re hp_im vcm_re vcm_im
alter @vlp[acmag]=0

* HP DRIVEN: HP ADMITTANCE
alter @vhp[acmag]=1
ac lin 3 1k $&fc
let bp_re = real(i(vbp))
let bp_im = imag(i(vbp))
let lp_re = real(i(vlp))
let lp_im = imag(i(vlp))
let hp_re = real(i(vhp))
let hp_im = imag(i(vhp))
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
wrdata model_drive_hp.txt bp_re bp_im lp_re lp_im hp_re hp_im vcm_re vcm_im
alter @vhp[acmag]=0

* CURRENT INTO VCM
alter @ivcm[acmag]=1
ac lin 3 1k $&fc
let bp_re = real(i(vbp))
let bp_im = imag(i(vbp))
let lp_re = real(i(vlp))
let lp_im = imag(i(vlp))
let hp_re = real(i(vhp))
let hp_im = imag(i(vhp))
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
wrdata model_drive_vcm.txt bp_re bp_im lp_re lp_im hp_re hp_im vcm_re vcm_im
alter @ivcm[acmag]=0

* TEST MODE, BP DRIVEN: P FOLLOWS W
alterparam te_on=1
reset
alter @vbp[acmag]=1
ac lin 3 1k $&fc
let bp_re = real(i(vbp))
let bp_im = imag(i(vbp))
let lp_re = real(i(vlp))
let lp_im = imag(i(vlp))
let w_re = real(v(xdut.xsection.w))
let w_im = imag(v(xdut.xsection.w))
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
wrdata model_drive_test.txt bp_re bp_im lp_re lp_im w_re w_im vcm_re vcm_im
.endc
.end
