agc off state
* Filter mode (TE = 0, PD = 0, bias on) and power-down (PD = 1, TE = 1, VBN and VCM at VSS as the bias and
* vcm blocks leave them): leak_na, the worst |DC current| into BP or LP with either swept over VCM +- 200 mV;
* vagc_mv, the largest VAGC in either state (gmX must carry nothing); ipd_na, the supply current in power-down.
* On (TE = 1) with BP held 150 mV over VCM, the loop asks for all of gmX: vagc_max_mv, VAGC at the limit of
* the control current, vbn_mv and their difference vagc_over_mv (g_x folds back from about 57 mV over VBN at
* slow and 110 mV at fast).
* IREF = 13.8 uA: VBN from IREF/4 into a unit sink.
.param iref=13.8u
vdd vdd 0 {vdd}
vpd pd 0 0
vte te 0 0
ib vdd vbn {iref/4}
xvb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vdd/2}
vbp bp vcm 0
vlp lp vcm 0
vdl vdd vddl 0
xl bp lp vcm vagc te pd vbn tea vddl 0 agc
* the four gmX tails on VAGC
xt1 tt1 vagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 tt1 vagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 tt1 vagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 tt1 vagc 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vtt tt1 0 0.4
.control
set num_threads=1
let vnom = @vdd[dc]
let ibias = @ib[dc]
set ibias_s = $&ibias
set leak_s = 0
set vmax_s = 0
set ipd_s = 0
foreach mode 1 2
  if $mode = 2
    alter vte dc = $&vnom
    alter vpd dc = $&vnom
    alter ib dc = 0
    alter vcm dc = 0
  end
  op
  let vmax = $vmax_s
  if abs(v(vagc)) > vmax
    let vmax = abs(v(vagc))
  end
  set vmax_s = $&vmax
  if $mode = 2
    let ipd = i(vdl)
    set ipd_s = $&ipd
  end
  dc vbp -0.2 0.2 0.01
  let leak = $leak_s
  let lm = vecmax(abs(i(vbp)))
  if lm > leak
    let leak = lm
  end
  set leak_s = $&leak
  dc vlp -0.2 0.2 0.01
  let leak = $leak_s
  let lm = vecmax(abs(i(vlp)))
  if lm > leak
    let leak = lm
  end
  set leak_s = $&leak
end
* ON, LOOP ASKING FOR ALL OF GMX
alter vte dc = $&vnom
alter vpd dc = 0
alter ib dc = $ibias_s
let vmid = vnom/2
alter vcm dc = $&vmid
alter vbp dc = 0.15
op
let vagc_max_mv = 1000*v(vagc)
let vbn_mv = 1000*v(vbn)
echo "vagc_max_mv = $&vagc_max_mv"
echo "vbn_mv = $&vbn_mv"
let vagc_over_mv = vagc_max_mv - vbn_mv
echo "vagc_over_mv = $&vagc_over_mv"

let leak_na = 1e9*$leak_s
let vagc_mv = 1000*$vmax_s
let ipd_na = 1e9*$ipd_s
echo "leak_na = $&leak_na"
echo "vagc_mv = $&vagc_mv"
echo "ipd_na = $&ipd_na"
.endc
.end
