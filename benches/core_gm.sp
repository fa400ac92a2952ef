vdga_core transconductances
.include cells/vdga.spice
.include benches/fixture.spice
* Own bench: gm of each stage, excess phase of gmA and gmB at 2 MHz, BP and LP output resistance,
* core supply current, and gm against IREF (k in gm ~ IREF^k over 3.2-32 uA). TE = PD = 0.
* gmA: IN (TGin) to i(BP); gmB: BP to i(LP); gmQ: VCM to i(BP); gmC: VCM to i(W) with W held.
* rout_bp: BP driven, less gmQ; rout_lp: LP driven. All outputs held at VCM by sources.
* Figures at the deck's iref (10 uA; other values with --at iref=...), k from 3.2 and 32 uA.
.param iref=10u
.csparam irnom = {iref}
vdd vdda 0 {vdd}
* the core on its own supply, to read its current alone
vddc vddc 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 dc {vmid} ac 0
vin in 0 dc {vmid} ac 0
vbp bp 0 dc {vmid} ac 0
vlp lp 0 dc {vmid} ac 0
vhp hp 0 dc {vmid}
vw w 0 dc {vmid}
xdut in p w bp lp hp vcm vbn 0 0 0 vddc 0 vdga
.control
set num_threads=1
set snom = $&irnom
foreach ir 3.2u 32u $snom
  alterparam iref=$ir
  reset
  alter @vin[acmag]=1
  ac lin 1 1k 1k
  let g = real(i(vbp))
  if $ir eq '3.2u'
    set sg3 = $&g
  end
  if $ir eq '32u'
    set sg32 = $&g
  end
end
op
let idd = -i(vddc)*1e6
set sidd = $&idd
echo "idd_ua = $sidd"
ac lin 3 1k 2meg
let ga = i(vbp)
let gau = real(ga[0])*1e6
let pha = 180/pi*cph(ga[2])
set spha = $&pha
set sga = $&gau
alter @vin[acmag]=0
alter @vbp[acmag]=1
ac lin 3 1k 2meg
let gb = i(vlp)
let gbu = real(gb[0])*1e6
set sgbu = $&gbu
let phb = 180/pi*cph(gb[2])
set sphb = $&phb
let gbp = -real(i(vbp)[0])*1e6
set sgbp = $&gbp
alter @vbp[acmag]=0
alter @vcm[acmag]=1
ac lin 1 1k 1k
let gqu = real(i(vbp))*1e6
let gcu = (real(i(vw)) - real(i(vlp)))*1e6
set sgcu = $&gcu
let gbc = real(i(vlp))*1e6
set sgq = $&gqu
alter @vcm[acmag]=0
alter @vlp[acmag]=1
ac lin 1 1k 1k
let rlp = -1/real(i(vlp))/1e6
let rbp = 1/($sgbp - $sgq)
let k = ln($sg32/$sg3)/ln(10)
let g3 = $sg3*1e6
let g32 = $sg32*1e6
echo "gm_a_us = $sga"
echo "gm_b_us = $sgbu"
echo "gm_q_us = $sgq"
echo "gm_c_us = $sgcu"
echo "phase_a_deg = $spha"
echo "phase_b_deg = $sphb"
echo "rout_bp_mohm = $&rbp"
echo "rout_lp_mohm = $&rlp"
echo "gm_a_low_us = $&g3"
echo "gm_a_high_us = $&g32"
echo "k = $&k"
.endc
.end
