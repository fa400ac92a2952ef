cisquad4 model: a section's input, gmQ's BP copy, the next-stage gate and the section's passives
* Run by cisquad.model4_bench in each section's folder beside model_blocks.sp, at the same operating point
* (the cascade's IREF, the section's own centre). cisquad_copy is the block decks' top less C1, C2, R1 and R2
* with gmQ's BP copy taken to its own port COPY, held like BP, so that the copy's current is read alone.
* model4_passives.spice holds the section's C1, C2, R1 and R2 as drawn in the cascade, written by the bench.
* AC at 1 kHz and at the centre, outputs held at mid-rail and VCM left to its buffer.
.include benches/fixture.spice
.include model_operating.spice
.include model4_copy.spice
.include model4_passives.spice
.csparam fc = {fop}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND INPUT
* IN from a source at the pin: the next section's input is driven by a BP node, not through 1 kohm
vpd pd 0 0
vte te 0 0
vin in 0 dc {vmid} ac 0

* BLOCKS, OUTPUTS AND THE COPY HELD AT MID-RAIL
xdut vdda 0 in iref pd te lp bp hp slice vcm copy cisquad_copy
ivcm 0 vcm dc 0 ac 0
vbp bp 0 dc {vmid} ac 0
vlp lp 0 dc {vmid} ac 0
vhp hp 0 dc {vmid} ac 0
vcopy copy 0 dc {vmid} ac 0

* NEXT-STAGE GATE AND PASSIVES, EACH ON ITS OWN HELD NODE
xload_probe probe 0 gate_load
vprobe probe 0 dc {vmid} ac 0
vc1 pc1 0 dc {vmid} ac 0
vc2 pc2 0 dc {vmid} ac 0
vr1 pr1 0 dc {vmid} ac 0
vr2 pr2 0 dc {vmid} ac 0
vpref pref 0 dc {vmid} ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* IN DRIVEN: THE CURRENT INTO THE INPUT
alter @vin[acmag]=1
ac lin 3 1k $&fc
let in_re = real(i(vin))
let in_im = imag(i(vin))
wrdata model4_input.txt in_re in_im
alter @vin[acmag]=0

* BP DRIVEN: THE COPY'S CURRENT
alter @vbp[acmag]=1
ac lin 3 1k $&fc
let copy_re = real(i(vcopy))
let copy_im = imag(i(vcopy))
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
wrdata model4_copy_bp.txt copy_re copy_im vcm_re vcm_im
alter @vbp[acmag]=0

* CURRENT INTO VCM: THE COPY'S CURRENT
alter @ivcm[acmag]=1
ac lin 3 1k $&fc
let copy_re = real(i(vcopy))
let copy_im = imag(i(vcopy))
let vcm_re = real(v(vcm))
let vcm_im = imag(v(vcm))
wrdata model4_copy_vcm.txt copy_re copy_im vcm_re vcm_im
alter @ivcm[acmag]=0

* NEXT-STAGE GATE AND PASSIVES DRIVEN, EACH ALONE ON ITS NODE
alter @vprobe[acmag]=1
alter @vc1[acmag]=1
alter @vc2[acmag]=1
alter @vr1[acmag]=1
alter @vr2[acmag]=1
ac lin 3 1k $&fc
let gate_re = real(i(vprobe))
let gate_im = imag(i(vprobe))
wrdata model4_gate.txt gate_re gate_im
let c1_re = real(i(vc1))
let c1_im = imag(i(vc1))
let c2_re = real(i(vc2))
let c2_im = imag(i(vc2))
let r1_re = real(i(vr1))
let r1_im = imag(i(vr1))
let r2_re = real(i(vr2))
let r2_im = imag(i(vr2))
wrdata model_passives.txt c1_re c1_im c2_re c2_im r1_re r1_im r2_re r2_im
.endc
.end
