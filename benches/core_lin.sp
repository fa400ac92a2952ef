vdga_core large-signal linearity of gmA and gmB
.include cells/vdga.spice
.include benches/fixture.spice
* Own bench (THD budget at slow; DR-7 compression). Quasi-static: a 100 kHz sine, one cycle after one cycle
* of settling; harmonics of the output current by direct Fourier sums over that cycle.
* gmA: IN (TGin) = VCM + a sin, LP at VCM, i(BP); gmB: BP = VCM + a sin, i(LP). Outputs held at VCM.
* hd3_a_dbc at a = 122 mV, hd3_b_dbc at 111 mV (slow-corner swings); comp_* = fundamental gm at a over
* the gm at 5 mV, less 1, in %: gmA at 25 and 72 mV (test mode: |W - LP| = 1.2 BP), gmB at 25 and 60 mV.
.param iref=10u aa=0 ab=0
vdd vdda 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vmid}
vin in 0 sin({vmid} {aa} 100k)
vbp bp 0 sin({vmid} {ab} 100k)
vlp lp 0 {vmid}
vhp hp 0 {vmid}
xdut in p w bp lp hp vcm vbn 0 0 0 vdda 0 vdga
.control
set num_threads=1
let w = 2*pi*1e5
set sw = $&w
foreach st 1 2
  if $st eq 1
    set amps = ( 5m 25m 72m 122m )
  else
    set amps = ( 5m 25m 60m 111m )
  end
  foreach a $amps
    if $st eq 1
      alterparam aa=$a
      alterparam ab=0
    else
      alterparam aa=0
      alterparam ab=$a
    end
    reset
    tran 10n 20u 10u
    if $st eq 1
      linearize i(vbp)
      let yy = i(vbp)
    else
      linearize i(vlp)
      let yy = i(vlp)
    end
    let m = length(time) - 2
    let y = yy[0,$&m]
    let tt = time[0,$&m]
    let s1 = 2*mean(y*sin($sw*tt))
    let c1 = 2*mean(y*cos($sw*tt))
    let s3 = 2*mean(y*sin(3*$sw*tt))
    let c3 = 2*mean(y*cos(3*$sw*tt))
    let h1 = sqrt(s1^2 + c1^2)
    let g = h1/$a
    let d3 = 20*log10(sqrt(s3^2 + c3^2)/h1)
    if $a eq '5m'
      set g0 = $&g
    else
      let c = 100*(g/$g0 - 1)
      if $a eq '25m'
        if $st eq 1
          echo "comp_a25_pct = $&c"
        else
          echo "comp_b25_pct = $&c"
        end
      end
      if $a eq '72m'
        echo "comp_a72_pct = $&c"
      end
      if $a eq '60m'
        echo "comp_b60_pct = $&c"
      end
      if $a eq '122m'
        echo "hd3_a_dbc = $&d3"
      end
      if $a eq '111m'
        echo "hd3_b_dbc = $&d3"
      end
    end
  end
end
.endc
.end
