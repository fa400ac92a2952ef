vdga_core describing-function gm of gmA and gmB at the test-mode amplitudes
.include cells/vdga.spice
.include benches/fixture.spice
* Own bench (the test-mode hold, chosen from it; T-4). Quasi-static as core_lin: a 100 kHz sine, one
* cycle after one cycle of settling; the fundamental of the output current by direct Fourier sums.
* gmA: IN (TGin) = VCM + a sin, LP at VCM, i(BP); gmB: BP = VCM + a sin, i(LP). Outputs held at VCM.
* df_* = fundamental gm at a over the gm at 5 mV, less 1, in %: gmA at 60, 90, 120 mV, gmB at 60, 90, 120 mV.
* df_osc* = (df_a at 1.2 A + df_b at A)/2 for A = 60, 75, 90 mV on BP (test mode: |W - LP| = 1.2 BP): the
* first-order change of w0 = sqrt(gmA gmB/(C1 C2)) at that amplitude.
* IREF for a 2.0 MHz centre: 10.7 uA typical, 13.3 uA slow, 8.9 uA fast (--at iref=...).
.param iref=10.7u aa=0 ab=0

* SUPPLY AND BIAS
vdd vdda 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUTS AND HELD OUTPUTS
vcm vcm 0 {vmid}
vin in 0 sin({vmid} {aa} 100k)
vbp bp 0 sin({vmid} {ab} 100k)
vlp lp 0 {vmid}
vhp hp 0 {vmid}

* DEVICE
xdut in p w bp lp hp vcm vbn 0 0 0 vdda 0 vdga

.control
set num_threads=1
let w = 2*pi*1e5
set sw = $&w

* AMPLITUDE STEPS: GMA, THEN GMB
foreach st 1 2
  if $st eq 1
    set amps = ( 5m 60m 72m 90m 108m 120m )
  else
    set amps = ( 5m 60m 75m 90m 120m )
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

* FUNDAMENTAL OVER THE LAST CYCLE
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
    let g = sqrt(s1^2 + c1^2)/$a
    if $a eq '5m'
      set g0 = $&g
    else
      let c = 100*(g/$g0 - 1)
      if $st eq 1
        if $a eq '60m'
          echo "df_a60_pct = $&c"
        end
        if $a eq '72m'
          set da72 = $&c
        end
        if $a eq '90m'
          set da90 = $&c
          echo "df_a90_pct = $&c"
        end
        if $a eq '108m'
          set da108 = $&c
        end
        if $a eq '120m'
          echo "df_a120_pct = $&c"
        end
      else
        if $a eq '60m'
          set db60 = $&c
          echo "df_b60_pct = $&c"
        end
        if $a eq '75m'
          set db75 = $&c
        end
        if $a eq '90m'
          set db90 = $&c
          echo "df_b90_pct = $&c"
        end
        if $a eq '120m'
          echo "df_b120_pct = $&c"
        end
      end
    end
  end
end

* OSCILLATION FREQUENCY SHIFT
let o60 = 0.5*($da72 + $db60)
let o75 = 0.5*($da90 + $db75)
let o90 = 0.5*($da108 + $db90)
echo "df_osc60_pct = $&o60"
echo "df_osc75_pct = $&o75"
echo "df_osc90_pct = $&o90"
.endc
.end
