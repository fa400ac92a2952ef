vdga_core gm ratios
.include cells/vdga.spice
.include benches/fixture.spice
* Own row (DR-2): ratio_q = BP's damping gm over gmA in filter mode (gmQ 1:1 and gmX 1.76:4, 0.47) and
* beta = dW/dBP (4/5), at IREF = 10 uA and at the span's ends (3.2, 32 uA).
* gmA: IN (through TGin) to i(BP); damping: VCM to i(BP), since i(BP) = -g (BP - VCM); beta: BP to W, W free.
* 1 kHz small signal; BP, LP, HP held at VCM by sources; TE = PD = 0.
.param iref=10u
vdd vdda 0 {vdd}
* bench fixtures for bias (VBN at IREF/4) and vcm
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 dc {vmid} ac 0
vin in 0 dc {vmid} ac 0
vbp bp 0 dc {vmid} ac 0
vlp lp 0 dc {vmid}
vhp hp 0 dc {vmid}
xdut in p w bp lp hp vcm vbn vbn 0 0 vdda 0 vdga
.control
set num_threads=1
foreach ir 10u 3.2u 32u
  alterparam iref=$ir
  reset
  alter @vin[acmag]=1
  ac lin 1 1k 1k
  let gma = real(i(vbp))
  set sgma = $&gma
  alter @vin[acmag]=0
  alter @vcm[acmag]=1
  ac lin 1 1k 1k
  let gmq = real(i(vbp))
  set sgmq = $&gmq
  alter @vcm[acmag]=0
  alter @vbp[acmag]=1
  ac lin 1 1k 1k
  let b = real(v(w))
  alter @vbp[acmag]=0
  let rq = $sgmq/$sgma
  if $ir eq '10u'
    echo "ratio_q = $&rq"
    echo "beta = $&b"
  end
  if $ir eq '3.2u'
    echo "ratio_q_low = $&rq"
    echo "beta_low = $&b"
  end
  if $ir eq '32u'
    echo "ratio_q_high = $&rq"
    echo "beta_high = $&b"
  end
end
.endc
.end
