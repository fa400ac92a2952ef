cisquad model: gm of each group against IREF, large-signal currents, and the passives
* Run by cisquad.model_bench after model_filter.sp. The VDGA alone on the bias cell, VCM from a source so
* that gmQ and gmC can be driven; each output held at mid-rail. AC at 1 kHz at the span's two ends and at
* the operating point, and slow ramps of each input there. C1, C2, R1 and R2 are the design's sizes on the
* kit, not read from the top cell, so that a slip there shows as a difference from the transistors.
.include cells/vdga.spice
.include benches/fixture.spice
.include model_operating.spice
.csparam irop = {iref}
.csparam fc = {fop}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror
vpd pd 0 0
xbias iref vbn vbnc pd vdda 0 bias

* VDGA, OUTPUTS HELD
* each input ramped across +-0.4 V in turn for the transient, the others held
vcm vcm 0 dc {vmid} ac 0
vin in 0 dc {vmid} ac 0
+ pwl(0 {vmid} 0.5u {vmid-0.4} 1u {vmid-0.4} 9u {vmid+0.4} 9.5u {vmid})
vbp bp 0 dc {vmid} ac 0
+ pwl(0 {vmid} 10u {vmid} 10.5u {vmid-0.4} 11u {vmid-0.4} 19u {vmid+0.4} 19.5u {vmid})
vlp lp 0 dc {vmid} ac 0
+ pwl(0 {vmid} 20u {vmid} 20.5u {vmid-0.4} 21u {vmid-0.4} 29u {vmid+0.4} 29.5u {vmid})
vhp hp 0 dc {vmid} ac 0
vw w 0 dc {vmid} ac 0
xdut in p w bp lp hp vcm vbn vbn 0 pd vdda 0 vdga

* PASSIVES AT THE DESIGN'S SIZES
* C1, C2: 63 x 63 um MIM; R1: 1 x 600 um and R2: 1 x 28.3 um res_high_po, each to a held node
vc1 pc1 0 dc {vmid} ac 0
xc1 pc1 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
vc2 pc2 0 dc {vmid} ac 0
xc2 pc2 0 sky130_fd_pr__cap_mim_m3_1 w=63 l=63
vr1 pr1 0 dc {vmid} ac 0
xr1 pr1 vcm 0 sky130_fd_pr__res_high_po w=1 l=600
vr2 pr2 0 dc {vmid} ac 0
xr2 pr2 vcm 0 sky130_fd_pr__res_high_po w=1 l=28.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* GM OF EACH GROUP
* gmA: IN to BP; gmB: BP to LP, and its copy into W; gmQ: VCM to BP (with gmX's filter-mode copy); gmC: VCM
* to W less gmB's copy
set iop = $&irop
echo "irefs gm_a gm_b gm_bw gm_q gm_c" > model_gm.txt
foreach ir 3.2e-6 $iop 32e-6
  alterparam iref = $ir
  reset
  alter @vin[acmag]=1
  ac lin 1 1k 1k
  let ga = real(i(vbp))
  set sga = $&ga
  alter @vin[acmag]=0
  alter @vbp[acmag]=1
  ac lin 1 1k 1k
  let gb = real(i(vlp))
  let gbw = real(i(vw))
  set sgb = $&gb
  set sgbw = $&gbw
  alter @vbp[acmag]=0
  alter @vcm[acmag]=1
  ac lin 1 1k 1k
  let gq = real(i(vbp))
  let gc = real(i(vw)) + $sgbw
  set sgq = $&gq
  set sgc = $&gc
  alter @vcm[acmag]=0
  echo "$ir $sga $sgb $sgbw $sgq $sgc" >> model_gm.txt
end

* LARGE SIGNAL AT THE OPERATING POINT
* 8 us a ramp: quasi-static for these currents
alterparam iref = $iop
reset
tran 20n 30u
wrdata model_ramps.txt v(in) v(bp) v(lp) v(vcm) i(vbp) i(vlp) i(vhp)

* PASSIVES
alter @vc1[acmag]=1
alter @vc2[acmag]=1
alter @vr1[acmag]=1
alter @vr2[acmag]=1
ac lin 3 1k $&fc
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
