agc detector threshold and gain
* One detector cell, SIG = VCM + x, REFIN = VCM, Y held at VDDA - 0.7 V (its place in the block): a DC sweep of
* Y(x). With BP = A cos and LP = A sin, F(A) = mean over the period of Y(A cos th) + Y(A sin th), taken from
* the sweep at M = 64 angles. The block's own divider gives VR; the loop holds F(A) = 2 Y(VR).
* Prints vr_mv, y0_ua (Y at x = 0), a_hold_mv (F = 2 Y(VR)), kd_us (dF/dA there), i_start_na (F(0) - 2 Y(VR),
* the pump current before the oscillation grows) and ripple_pct (largest deviation of Y(A cos) + Y(A sin)
* from its mean at a_hold, over the mean's rise from A = 0). IREF = 13.8 uA: VBN from IREF/4 into a unit sink.
.param iref=13.8u
vdd vdd 0 {vdd}
vpd pd 0 0
vte te 0 0
ib vdd vbn {iref/4}
xvb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vdd/2}
vx sig vcm 0
vy y 0 {vdd - 0.7}
xcell sig vcm y vdd vbn 0 agc_cell
* the block itself, for its divider
xl vcm vcm vcm vagc te pd vbn tea vdd 0 agc
.control
set num_threads=1
op
let vr = v(vcm) - v(xl.vtap)
let vr_mv = 1000*vr
echo "vr_mv = $&vr_mv"
set vr_s = $&vr
let y0_ua = -1e6*i(vy)
echo "y0_ua = $&y0_ua"

* SWEEP
dc vx -0.15 0.15 0.0005
let yc = -i(vy)
let vr = $vr_s
let x0 = -0.15
let dx = 0.0005
let jr = (vr - x0)/dx
let jj = floor(jr)
let fr = jr - jj
let yvr = yc[jj]*(1 - fr) + yc[jj + 1]*fr

* MEAN OVER A PERIOD
let m = 64
let aprev = 0
let fprev = 0
let ahold = 0
let kd = 0
let f0 = 0
let amv = 0
while amv <= 100
  let a = amv/1000
  let acc = 0
  let k = 0
  while k < m
    let th = 2*pi*(k + 0.5)/m
    let xa = (a*cos(th) - x0)/dx
    let ja = floor(xa)
    let fa = xa - ja
    let xb = (a*sin(th) - x0)/dx
    let jb = floor(xb)
    let fb = xb - jb
    let acc = acc + yc[ja]*(1 - fa) + yc[ja + 1]*fa + yc[jb]*(1 - fb) + yc[jb + 1]*fb
    let k = k + 1
  end
  let fm = acc/m
  if amv = 0
    let f0 = fm
  end
  if ahold = 0
    if fm >= 2*yvr
      if amv > 0
        let ahold = aprev + (a - aprev)*(2*yvr - fprev)/(fm - fprev)
        let kd = (fm - fprev)/(a - aprev)
      end
    end
  end
  let fprev = fm
  let aprev = a
  let amv = amv + 0.5
end
if ahold > 0
  let a_hold_mv = 1000*ahold
  let kd_us = 1e6*kd
  let i_start_na = 1e9*(f0 - 2*yvr)
  echo "a_hold_mv = $&a_hold_mv"
  echo "kd_us = $&kd_us"
  echo "i_start_na = $&i_start_na"

  * RIPPLE AT THE HELD AMPLITUDE
  let k = 0
  let ymax = -1
  let ymin = 1
  while k < m
    let th = 2*pi*(k + 0.5)/m
    let xa = (ahold*cos(th) - x0)/dx
    let ja = floor(xa)
    let fa = xa - ja
    let xb = (ahold*sin(th) - x0)/dx
    let jb = floor(xb)
    let fb = xb - jb
    let ys = yc[ja]*(1 - fa) + yc[ja + 1]*fa + yc[jb]*(1 - fb) + yc[jb + 1]*fb
    if ys > ymax
      let ymax = ys
    end
    if ys < ymin
      let ymin = ys
    end
    let k = k + 1
  end
  let ripple_pct = 100*(ymax - ymin)/2/(2*yvr - f0)
  echo "ripple_pct = $&ripple_pct"
end
.endc
.end
