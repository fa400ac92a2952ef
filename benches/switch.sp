vdga_core transmission gates
.include cells/vdga.spice
.include benches/fixture.spice
* Own row (DR-4): ron_in_kohm, ron_w_kohm = largest R_on of TGin (TE = 0) and TGw (TE = 1) over VCM +-150 mV.
* Both sides of the gate forced (IN or W at V, P at V - 1 mV); R_on = 1 mV over the current into P, whose
* only other loads are gates and the off clamp; the open gate's far side sits at VCM. 13 points, 25 mV apart.
.param iref=10u vx=0 te_on=0
vdd vdda 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vmid}
vin in 0 {vmid+vx*(1-te_on)}
vw w 0 {vmid+vx*te_on}
vp p 0 {vmid+vx-1m}
vbp bp 0 {vmid}
vlp lp 0 {vmid}
vhp hp 0 {vmid}
vte te 0 {te_on*vdd}
xdut in p w bp lp hp vcm vbn 0 te 0 vdda 0 vdga
.control
set num_threads=1
foreach te 0 1
  alterparam te_on=$te
  let rmax = 0
  foreach x -0.15 -0.125 -0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1 0.125 0.15
    alterparam vx=$x
    reset
    op
    let r = 1e-3/abs(i(vp))/1e3
    if r > rmax
      let rmax = r
    end
    set srmax = $&rmax
    let rmax = $srmax
  end
  if $te eq '0'
    echo "ron_in_kohm = $srmax"
  else
    echo "ron_w_kohm = $srmax"
  end
end
.endc
.end
