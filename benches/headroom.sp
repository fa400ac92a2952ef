vdga_core headroom
.include cells/vdga.spice
* Own row (DR-1): vds_margin_mv = least VDS - VDSAT over the core's saturated devices at the operating point,
* IREF = 10 uA; vds_margin_top_mv the same at IREF = 32 uA (the span's top). Run at slow (-20 C) and at fast (85 C).
* Devices: every input-pair device and tail of the 14 units, every mirror and cascode, the bias diodes b2, b6
* and the VCP sink b3 (b1, b4, b7 run in triode to set the mirror VDS; b5 only feeds VNC: left out). Read from
* the model's own vds and vdsat (@m probes: these need the schematic netlist, --schematic, once the core is drawn). Outputs and IN held at VCM; TE = PD = 0.
.param iref=10u
vdd vdda 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vdd/2}
vin in 0 {vdd/2}
vbp bp 0 {vdd/2}
vlp lp 0 {vdd/2}
vhp hp 0 {vdd/2}
xdut in p w bp lp hp vcm vbn 0 0 0 vdda 0 vdga
.control
set num_threads=1
set kd = "[vds]"
set ks = "[vdsat]"
set dot = "."
foreach ir 10u 32u
  alterparam iref=$ir
  reset
  op
  let mn = 10
  set worst = none
  set sfx = ".msky130_fd_pr__nfet_01v8_lvt"
  foreach u xua0 xua1 xua2 xua3 xub0 xub1 xub2 xub3 xuq0 xuc0 xuc1 xuc2
    foreach m xm1 xm2 xm3 xm4
      set pd = @m.xdut.xcore.$u$dot$m$sfx$kd
      set ps = @m.xdut.xcore.$u$dot$m$sfx$ks
      let mg = $pd - $ps
      if mg < mn
        let mn = mg
        set worst = $u$dot$m
      end
    end
  end
  foreach u xuc3 xuc4
    foreach m xm1 xm2 xm3 xm4
      set pd = @m.xdut.xcore.$u$dot$m$sfx$kd
      set ps = @m.xdut.xcore.$u$dot$m$sfx$ks
      let mg = $pd - $ps
      if mg < mn
        let mn = mg
        set worst = $u$dot$m
      end
    end
  end
  set sfx = ".msky130_fd_pr__nfet_01v8"
  foreach u xua0 xua1 xua2 xua3 xub0 xub1 xub2 xub3 xuq0 xuc0 xuc1 xuc2
    foreach m xta xtb
      set pd = @m.xdut.xcore.$u$dot$m$sfx$kd
      set ps = @m.xdut.xcore.$u$dot$m$sfx$ks
      let mg = $pd - $ps
      if mg < mn
        let mn = mg
        set worst = $u$dot$m
      end
    end
  end
  foreach u xuc3 xuc4
    foreach m xta xtb
      set pd = @m.xdut.xcore.$u$dot$m$sfx$kd
      set ps = @m.xdut.xcore.$u$dot$m$sfx$ks
      let mg = $pd - $ps
      if mg < mn
        let mn = mg
        set worst = $u$dot$m
      end
    end
  end
  set sfx = ".msky130_fd_pr__nfet_01v8"
  foreach m xncaxn xncabp xncaxp xncahp xncbxn xncblp xncbw xncqxp xncqbp xnccxp xnccw xb3
    set pd = @m.xdut.xmirror.$m$sfx$kd
    set ps = @m.xdut.xmirror.$m$sfx$ks
    let mg = $pd - $ps
    if mg < mn
      let mn = mg
      set worst = $m
    end
  end
  foreach m xb6
    set pd = @m.xdut.xmirror.$m$sfx$kd
    set ps = @m.xdut.xmirror.$m$sfx$ks
    let mg = $pd - $ps
    if mg < mn
      let mn = mg
      set worst = $m
    end
  end
  set sfx = ".msky130_fd_pr__nfet_01v8_lvt"
  foreach m xnmaxn xnmabp xnmaxp xnmahp xnmbxn xnmblp xnmbw xnmqxp xnmqbp xnmcxp xnmcw
    set pd = @m.xdut.xmirror.$m$sfx$kd
    set ps = @m.xdut.xmirror.$m$sfx$ks
    let mg = $pd - $ps
    if mg < mn
      let mn = mg
      set worst = $m
    end
  end
  set sfx = ".msky130_fd_pr__pfet_01v8"
  foreach m xpmadp xpmadn xpmaxn xpmabp xpmaxp xpmahp xpmbdp xpmbdn xpmbxn xpmblp xpmbw xpmqdp
    set pd = @m.xdut.xmirror.$m$sfx$kd
    set ps = @m.xdut.xmirror.$m$sfx$ks
    let mg = $pd - $ps
    if mg < mn
      let mn = mg
      set worst = $m
    end
  end
  foreach m xpmqdn xpmqxp xpmqbp xpmcdp xpmcdn xpmcxp xpmcw
    set pd = @m.xdut.xmirror.$m$sfx$kd
    set ps = @m.xdut.xmirror.$m$sfx$ks
    let mg = $pd - $ps
    if mg < mn
      let mn = mg
      set worst = $m
    end
  end
  set sfx = ".msky130_fd_pr__pfet_01v8_lvt"
  foreach m xb2 xpcadp xpcadn xpcaxn xpcabp xpcaxp xpcahp xpcbdp xpcbdn xpcbxn xpcblp
    set pd = @m.xdut.xmirror.$m$sfx$kd
    set ps = @m.xdut.xmirror.$m$sfx$ks
    let mg = $pd - $ps
    if mg < mn
      let mn = mg
      set worst = $m
    end
  end
  foreach m xpcbw xpcqdp xpcqdn xpcqxp xpcqbp xpccdp xpccdn xpccxp xpccw
    set pd = @m.xdut.xmirror.$m$sfx$kd
    set ps = @m.xdut.xmirror.$m$sfx$ks
    let mg = $pd - $ps
    if mg < mn
      let mn = mg
      set worst = $m
    end
  end
  let mnv = mn*1000
  echo "least margin at $ir in $worst"
  if $ir eq '10u'
    echo "vds_margin_mv = $&mnv"
  else
    echo "vds_margin_top_mv = $&mnv"
  end
end
.endc
.end
