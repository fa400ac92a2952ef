bias copy error
* Prints copy_err_pct: worst |I(unit sink)/(IREF/4) - 1| over VDDA 1.62-1.98 V and IREF 3.2, 10, 32 uA;
* the unit sink is cascoded by VBNC with its drain at VDDA/2 and at VDDA - 0.2 V. Also the same for a bare
* unit sink with VDS = 0.25 V (bare_err_pct, information), the pin voltage at 32 uA and 1.62 V (pin_v_max),
* the sinks' VDS at 10 uA (vds_sink) and the block's supply current at 10 uA with IREF (i_ua).
vdd vdd 0 {vdd}
vpd pd 0 0
* IREF from a pfet_01v8 mirror on VDDA, its reference side a bench current source
ib pg 0 10u
xfd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfm pin pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmi pin iref 0
vdb vdd vddb 0
xb iref vbn vbnc pd vddb 0 bias
* cascoded unit sinks, drains at VDDA/2 and VDDA - 0.2 V
xu1 d1 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu1c o1 vbnc d1 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vo1 o1 0 {vdd/2}
xu2 d2 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xu2c o2 vbnc d2 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vo2 o2 0 {vdd-0.2}
* bare unit sink at VDS = 0.25 V
xu3 o3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vo3 o3 0 0.25
.control
set num_threads=1
let vnom = @vdd[dc]
let worst = 0
let bworst = 0
let vpinmax = 0
foreach vs 1.62 1.8 1.98
  alter vdd dc = $vs
  let vv = $vs
  let vh = vv/2
  let vt = vv - 0.2
  alter vo1 dc = $&vh
  alter vo2 dc = $&vt
  foreach ir 3.2e-6 10e-6 32e-6
    alter ib dc = $ir
    op
    let iq = i(vmi)/4
    let e1 = 100*(-i(vo1)/iq - 1)
    let e2 = 100*(-i(vo2)/iq - 1)
    let e3 = 100*(-i(vo3)/iq - 1)
    if abs(e1) > worst
      let worst = abs(e1)
    end
    if abs(e2) > worst
      let worst = abs(e2)
    end
    if abs(e3) > bworst
      let bworst = abs(e3)
    end
    if v(iref) > vpinmax
      let vpinmax = v(iref)
    end
  end
end
echo "copy_err_pct = $&worst"
echo "bare_err_pct = $&bworst"
echo "pin_v_max = $&vpinmax"
let vh = vnom/2
let vt = vnom-0.2
alter vdd dc = $&vnom
alter vo1 dc = $&vh
alter vo2 dc = $&vt
alter ib dc = 10u
op
let vds = v(xb.x1)
let itot = 1e6*(i(vdb) + i(vmi))
echo "vds_sink = $&vds"
echo "i_ua = $&itot"
.endc
.end
