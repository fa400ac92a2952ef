cisquad amplitude loop, open: the detector's net current into VG against the amplitude of BP and LP
* IREF is trimmed by AC for a 2.0 MHz centre. Then BP and LP are driven, in quadrature at 2.0 MHz about the
* cell's own VCM, through switches that are open during the trim, and VG is held at VGF near its level at
* the hold; TE rises at 1 us and the net current into VG is averaged over 5-8 us (bpref's RDY comes within
* 3 us) at each of seven amplitudes. Where it changes sign is the amplitude that the loop holds, as seen by
* the detector alone: no oscillator, no loop dynamics, about a tenth of selftest's time, so a long
* mismatch record of the detector can be run (mismatch/cisquad.mismatch.toml). The bench prints hold_mv,
* the net current at zero amplitude i0_na and the slope at the hold slope_na_mv; hold_mv = -1 when the net
* current never changes sign, a die whose loop holds no oscillation.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u ftrim=2meg amp=0 drive=0 vgf=0.948
.csparam ftrim_hz = {ftrim}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 pwl(0 0 1u 0 1.002u {vdd*drive})
vsrc in 0 dc {vmid} ac 1

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

* DRIVE: BP and LP forced about the cell's own VCM through switches closed only while DRIVE is 1;
* VG held at VGF (VCM at typical plus the 10 mV over it where the loop holds)
vdrv drv 0 {drive}
vbp bpf xdut.vcm dc 0 sin(0 {amp} 2meg)
vlp lpf xdut.vcm dc 0 sin(0 {amp} 2meg 0 0 90)
sbp bpf bp drv 0 swdrive
slp lpf lp drv 0 swdrive
.model swdrive sw vt=0.5 vh=0.1 ron=1 roff=1e13
vgf vgh 0 dc {vgf}
svg vgh xdut.xagc.vg drv 0 swdrive

.control
set num_threads=1
* loop vectors before the first analysis, in the constants plot, so every later plot sees them
let amps = vector(7)*0.012
let inet = vector(7)
let k = 0
let a = 0
let hold = -1e-3
let slope = 0
let vgset = 0

* TRIM
let iset = 10e-6*(ftrim_hz/2e6)^1.8
let step = 0
while step < 6
  alterparam iref = $&iset
  reset
  ac dec 100 300k 15meg
  meas ac x_fc when vp(bp)=0
  let iset = iset * (ftrim_hz/x_fc)^1.8
  let step = step + 1
end
alterparam iref = $&iset

* VG's level at the hold follows VCM: 10 mV over it
op
let vgset = v(xdut.vcm) + 0.010
alterparam vgf = $&vgset
alterparam drive = 1

* NET CURRENT INTO VG AGAINST AMPLITUDE, 0 TO 72 MV
let k = 0
while k < 7
  let a = amps[k]
  alterparam amp = $&a
  reset
  tran 5n 8u 4u 5n
  meas tran iavg avg i(vgf) from=5u to=8u
  let inet[k] = iavg
  let k = k + 1
end

* HOLD: the first change of sign, interpolated
let k = 1
while k < 7
  if (inet[k-1] lt 0) and (inet[k] ge 0) and (hold lt 0)
    let hold = amps[k-1] - inet[k-1]*(amps[k]-amps[k-1])/(inet[k]-inet[k-1])
    let slope = (inet[k]-inet[k-1])/(amps[k]-amps[k-1])
  end
  let k = k + 1
end
let hold_mv = hold*1e3
let i0_na = inet[0]*1e9
let slope_na_mv = slope*1e6
let iref_ua = iset*1e6
echo "iref_ua = $&iref_ua"
echo "hold_mv = $&hold_mv"
echo "i0_na = $&i0_na"
echo "slope_na_mv = $&slope_na_mv"
.endc
.end
