vdga_core in the biquad: f0 at the ends of the IREF span
.include cells/vdga.spice
.include benches/fixture.spice
* Own bench (tune rows of the whole circuit, seen from the core): the core_filter circuit, AC, BP f0
* (sqrt(flo fhi) of the -3 dB points) at IREF = 3.2 uA (f0_low_mhz, row: 1.5 MHz or less) and
* 32 uA (f0_high_mhz, row: 2.5 MHz or more). Run at each corner with --at temp=-20 and temp=85.
.param iref=10u te_on=0
vdd vdda 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vmid}
vsrc src 0 dc {vmid} ac 1 pulse({vmid} {vmid+0.05} 0.1u 1n 1n 20n 1)
rsrc src in 1k
vte te 0 pwl(0 0 1u 0 1.001u {te_on*vdd})
xdut in p w bp lp hp vcm vbn 0 te 0 vdda 0 vdga
xc1 bp 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
xc2 lp 0 sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
* 32.0 and 8.0 kohm at typical (res_high_po, w = 1)
xr1 bp vcm 0 sky130_fd_pr__res_high_po w=1 l=97.35
xr2 hp vcm 0 sky130_fd_pr__res_high_po w=1 l=23.46
xlbp 0 bp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xllp 0 lp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xlhp 0 hp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.control
set num_threads=1
foreach ir 3.2u 32u
  alterparam iref=$ir
  reset
  ac dec 200 100k 40meg
  meas ac pk max vm(bp)
  let lvl = pk/sqrt(2)
  meas ac flo when vm(bp)=lvl rise=1
  meas ac fhi when vm(bp)=lvl fall=1
  let f0m = sqrt(flo*fhi)/1e6
  if $ir eq '3.2u'
    echo "f0_low_mhz = $&f0m"
  else
    echo "f0_high_mhz = $&f0m"
  end
end
.endc
.end
