vdga_core transmission gates alone
.include benches/fixture.spice
.param iref=10u vx=0 te_on=0

* SUPPLY, BIAS AND INPUTS
vdd vdda 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vmid}
vbp bp 0 {vmid}
vlp lp 0 {vmid}
vte te 0 {te_on*vdd}

* GATE UNDER TEST
* Both sides forced (IN or W at VCM + vx, P 1 mV lower); the open gate's far side sits at VCM.
vin in 0 {vmid+vx*(1-te_on)}
vw w 0 {vmid+vx*te_on}
vp p 0 {vmid+vx-1m}

* DRAINS HELD BELOW VDDA, AS BY THE MIRROR INPUTS
vdrain drain 0 {vdd-0.5}
xdut in p w bp lp vcm vbn 0 te 0 drain drain drain drain drain drain drain drain drain drain vdda 0 vdga_core

.control
set num_threads=1

* R_ON OVER VCM +-150 MV, EACH GATE
let worst = 0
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
  if $srmax > worst
    let worst = $srmax
  end
  set sworst = $&worst
  let worst = $sworst
end
echo "ron_kohm = $sworst"
.endc
.end
