vdga_core test-mode excess gain at the amplitude loop's start and ceiling
.include cells/vdga.spice
.include benches/fixture.spice
* Own rows: excess = beta - (gmQ + gmX)/gmA with P tied to W, the net negative conductance at BP over gmA,
* with gmX's tails on a diode of their own size carrying the loop's start current (0.34 of a unit sink: the
* floor and the steering pair's 5% at VPRE) and its ceiling (1.3 units). At the start every sample must
* grow from the slicer's trip points to its held amplitude within the 8 ignored edges (excess 0.045 at
* least); at the ceiling every sample must be damped (excess under zero), so that the loop can hold it.
* 1 kHz small signal, IREF 10.7 uA (2.0 MHz at typical).
.param iref=10.7u te_on=1 iagc=0.34
vdd vdda 0 {vdd}
vte te 0 {vdd*te_on}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
iagc vdda vagc {iagc*iref/4}
xagc vagc vagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 dc {vmid} ac 0
vin in 0 dc {vmid} ac 0
vbp bp 0 dc {vmid} ac 0
vlp lp 0 dc {vmid} ac 0
vhp hp 0 dc {vmid}
xdut in p w bp lp hp vcm vbn vagc te 0 vdda 0 vdga
.control
set num_threads=1

* START, THEN CEILING
foreach level 0.34 1.3
  alterparam iagc = $level
  reset

  * GMA FROM LP, NET BP CURRENT FROM BP
  alter @vbp[acmag]=0
  alter @vlp[acmag]=1
  ac lin 1 1k 1k
  let gma = -real(i(vbp))
  set sgma = $&gma
  alter @vlp[acmag]=0
  alter @vbp[acmag]=1
  ac lin 1 1k 1k
  let net = real(i(vbp))
  let excess = net/$sgma
  if $level eq '0.34'
    echo "excess = $&excess"
    let beta = real(v(w))
    echo "beta_test = $&beta"
    let gma_us = $sgma*1e6
    echo "gma_us = $&gma_us"
  else
    echo "excess_ceiling = $&excess"
  end
end
.endc
.end
