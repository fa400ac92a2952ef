limiter describing function
.include benches/fixture.spice
* With BP = REF + A cos(wt), N(A) is the fundamental of the clamp current over A: from a DC sweep of the
* current drawn from BP, N(A) = (2/(M A)) sum_k i(A cos th_k) cos th_k, th_k = 2 pi (k + 1/2)/M, M = 64.
* Prints n_us_aXX for A = 20 to 80 mV in 5 mV steps and 28 mV (targets: n_us_a28, n_us_a55); i_ua, the
* supply current (on, BP at REF); ref_na, the DC current drawn from REF; vth_hi_mv and vth_lo_mv, BP - REF
* where the clamp current has moved 0.5 uA from its value at BP = REF (sinking, sourcing), their half
* difference vth_mv and mid-point vc_mv; a37_mv, the amplitude where N = 37 uS (mid-range excess).
* REF is a source at VDDA/2. VBK from kref (I_K = VDDA/(2 R_K)), so the thresholds are VDDA times a ratio
* of res_high_po lengths; IREF = 10 uA (iref) sets only kref's OTA tail through VBN.
.param iref=10u
vdd vdd 0 {vdd}
vpd pd 0 0
vte te 0 {vdd}
ib vdd vbn {iref/4}
xvb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBK from the test-mode reference, held on
vkon kon 0 {vdd}
vkoff koff 0 0
xk vbk koff vbn vdd 0 kref
vref ref0 0 {vmid}
vrm ref0 ref 0
vbp bp ref0 0
vdl vdd vddl 0
xl bp ref te pd vbk vddl 0 limiter
.control
set num_threads=1
save all
op
let i_ua = 1e6*i(vdl)
let ref_na = 1e9*i(vrm)
echo "i_ua = $&i_ua"
echo "ref_na = $&ref_na"
dc vbp -0.12 0.12 0.00025
let ic = -i(vbp)
let vx = v(bp) - v(ref)
let ic0 = ic[480]
let icr = ic - ic0
meas dc x_vhi find vx when icr=0.5u cross=last
meas dc x_vlo find vx when icr=-0.5u cross=1
let vth_hi_mv = 1000*x_vhi
let vth_lo_mv = 1000*x_vlo
let vth_mv = (vth_hi_mv - vth_lo_mv)/2
let vc_mv = (vth_hi_mv + vth_lo_mv)/2
echo "vth_hi_mv = $&vth_hi_mv"
echo "vth_lo_mv = $&vth_lo_mv"
echo "vth_mv = $&vth_mv"
echo "vc_mv = $&vc_mv"
let m = 64
let nprev = 0
let aprev = 0
let a37 = 0
let amv = 10
while amv <= 80
  let a = amv/1000
  let acc = 0
  let k = 0
  while k < m
    let th = 2*pi*(k + 0.5)/m
    let x = (a*cos(th) + 0.12)/0.00025
    let j = floor(x)
    let f = x - j
    let ii = ic[j]*(1 - f) + ic[j + 1]*f
    let acc = acc + ii*cos(th)
    let k = k + 1
  end
  let n_us = 1e6*2*acc/(m*a)
  if amv >= 20
    if amv - 5*floor(amv/5) = 0
      echo "n_us_a$&amv = $&n_us"
    end
  end
  if amv = 28
    echo "n_us_a28 = $&n_us"
  end
  if a37 = 0
    if n_us >= 37
      if amv > 10
        let a37 = aprev + (amv - aprev)*(37 - nprev)/(n_us - nprev)
      end
    end
  end
  let nprev = n_us
  let aprev = amv
  let amv = amv + 1
end
if a37 > 0
  echo "a37_mv = $&a37"
end
.endc
.end
