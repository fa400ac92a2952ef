* Shared by the headroom decks, which set ftrim and the control variables figure and with_units: the whole circuit
* trimmed by AC to ftrim, then the least VDS - VDSAT over the saturated devices of vdga_mirror and gmQ's BP copy, and of
* vdga_core's units where with_units = 1, at the operating point in filter mode, in test mode (gmX's test-mode
* copy only there, since it is off in filter mode). Test mode is taken with gmX's tails over the amplitude
* loop's largest hold current over mismatch, about 1.07 units at slow (T-2): an operating point has no
* amplitude for the loop's integrator to settle on, so the bench holds the steering input VG at VCM + 90 mV
* through 1 ohm (1 Tohm in filter mode). At the hold or under it the excess gain is zero or positive and the
* operating point latches BP 70-100 mV off VCM, which the oscillation never holds. Read from the model's own vds and vdsat. The drawn core's devices are
* renumbered once it is extracted, so its units' probes need the schematic netlist (--schematic); the mirror
* leaf's work on the extracted core too. Left out: the VCP and VNC replicas in triode (b1, b4, b7), the feed
* b5, the logic and the clamps.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=10u te_on=0 dvg=0 rvg=1e12
.csparam ftrim_hz = {ftrim}

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 {vdd*te_on}
vsrc src 0 dc {vmid} ac 1
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
evg vgcm 0 xdut.vcm 0 1
vvg vgf vgcm dc {dvg}
rvg vgf xdut.xsection.xagc.vg {rvg}
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1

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

* DEVICE GROUPS
* the units' pairs (nfet_01v8_lvt) and tails (nfet_01v8); the mirror leaf by device type
set units = ( xua0 xua1 xua2 xua3 xub0 xub1 xub2 xub3 xuq0 xuc0 xuc1 xuc2 xuc3 xuc4 xux0 xux1 )
set nlvt = ( xnmaxn xnmabp xnmaxp xnmahp xnmbxn xnmblp xnmbw xnmqxp xnmcxp xnmcw xnmxxp xnmxbp )
set nreg = ( xncaxn xncabp xncaxp xncahp xncbxn xncblp xncbw xncqxp xnccxp xnccw xncxxp xncxbp xb3 xb6 )
set preg = ( xpmadp xpmadn xpmaxn xpmabp xpmaxp xpmahp xpmbdp xpmbdn xpmbxn xpmblp xpmbw xpmqdp xpmqdn xpmqxp xpmcdp xpmcdn xpmcxp xpmcw xpmxdp xpmxdn xpmxxp xpmxbp )
set plvt = ( xb2 xpcadp xpcadn xpcaxn xpcabp xpcaxp xpcahp xpcbdp xpcbdn xpcbxn xpcblp xpcbw xpcqdp xpcqdn xpcqxp xpccdp xpccdn xpccxp xpccw xpcxdp xpcxdn xpcxxp xpcxbp )
* gmQ's BP copy, in the top cell
set nlvt_top = ( xnmqbp )
set nreg_top = ( xncqbp )
set preg_top = ( xpmqbp )
set plvt_top = ( xpcqbp )
* test mode: all of the above and gmX's test-mode copy
set units_x = ( $units )
set nlvt_x = ( $nlvt xnmxtp )
set nreg_x = ( $nreg xncxtp )
set preg_x = ( $preg xpmxtp )
set plvt_x = ( $plvt xpcxtp )
set kd = "[vds]"
set ks = "[vdsat]"
set dot = "."
set snl = ".msky130_fd_pr__nfet_01v8_lvt"
set snr = ".msky130_fd_pr__nfet_01v8"
set spr = ".msky130_fd_pr__pfet_01v8"
set spl = ".msky130_fd_pr__pfet_01v8_lvt"

* OPERATING POINTS: FILTER MODE, THEN TEST MODE
* op makes a new plot each time, so the least margin is carried in a variable
set least_v = 10
set worst = none
foreach mode 0 2
  set te = 1
  if $mode eq '0'
    set te = 0
  end
  alterparam te_on = $te
  alterparam rvg = 1
  if $mode eq '0'
    alterparam rvg = 1e12
  end
  alterparam dvg = 0.09
  reset
  op
  let least = $least_v
  if $te eq '0'
    set units_now = ( $units )
    set nlvt_now = ( $nlvt )
    set nreg_now = ( $nreg )
    set preg_now = ( $preg )
    set plvt_now = ( $plvt )
  else
    set units_now = ( $units_x )
    set nlvt_now = ( $nlvt_x )
    set nreg_now = ( $nreg_x )
    set preg_now = ( $preg_x )
    set plvt_now = ( $plvt_x )
  end
  if $with_units eq '1'
    foreach u $units_now
      foreach m xm1 xm2 xm3 xm4
        let margin = @m.xdut.xsection.xcore.$u$dot$m$snl$kd - @m.xdut.xsection.xcore.$u$dot$m$snl$ks
        if margin < least
          let least = margin
          set worst = "$u$dot$m mode=$mode"
        end
      end
      foreach m xta xtb
        let margin = @m.xdut.xsection.xcore.$u$dot$m$snr$kd - @m.xdut.xsection.xcore.$u$dot$m$snr$ks
        if margin < least
          let least = margin
          set worst = "$u$dot$m mode=$mode"
        end
      end
    end
  end
  foreach m $nlvt_now
    let margin = @m.xdut.xsection.xmirror.$m$snl$kd - @m.xdut.xsection.xmirror.$m$snl$ks
    if margin < least
      let least = margin
      set worst = "$m mode=$mode"
    end
  end
  foreach m $nreg_now
    let margin = @m.xdut.xsection.xmirror.$m$snr$kd - @m.xdut.xsection.xmirror.$m$snr$ks
    if margin < least
      let least = margin
      set worst = "$m mode=$mode"
    end
  end
  foreach m $preg_now
    let margin = @m.xdut.xsection.xmirror.$m$spr$kd - @m.xdut.xsection.xmirror.$m$spr$ks
    if margin < least
      let least = margin
      set worst = "$m mode=$mode"
    end
  end
  foreach m $plvt_now
    let margin = @m.xdut.xsection.xmirror.$m$spl$kd - @m.xdut.xsection.xmirror.$m$spl$ks
    if margin < least
      let least = margin
      set worst = "$m mode=$mode"
    end
  end
  foreach m $nlvt_top
    let margin = @m.xdut.$m$snl$kd - @m.xdut.$m$snl$ks
    if margin < least
      let least = margin
      set worst = "$m mode=$mode"
    end
  end
  foreach m $nreg_top
    let margin = @m.xdut.$m$snr$kd - @m.xdut.$m$snr$ks
    if margin < least
      let least = margin
      set worst = "$m mode=$mode"
    end
  end
  foreach m $preg_top
    let margin = @m.xdut.$m$spr$kd - @m.xdut.$m$spr$ks
    if margin < least
      let least = margin
      set worst = "$m mode=$mode"
    end
  end
  foreach m $plvt_top
    let margin = @m.xdut.$m$spl$kd - @m.xdut.$m$spl$ks
    if margin < least
      let least = margin
      set worst = "$m mode=$mode"
    end
  end
  set least_v = $&least
end

* FIGURES
let least_mv = least*1e3
let iref_ua = iset*1e6
echo "least margin in $worst"
echo "iref_ua = $&iref_ua"
echo "$figure = $&least_mv"
.endc
.end
