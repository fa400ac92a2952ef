vcm power-down, release and 40 uA load
* PD high until 2 us: pd_i_na (supply current at 1.5 us, divider included), pd_vcm_mv. PD falls at 2 us:
* t_rel_us, time for VCM to settle within 1% of its final value (filter load as in vcm_loop, BP and HP
* starting at VSS as after power-down); i_ua, idle supply current at 7 us; vcm_err_mv, VCM - VDDA/2 there.
* Then 40 uA drawn from VCM (8-10 us) and 40 uA pushed into it (11-13 us), 20 ns edges:
* dv_src_mv and dv_snk_mv, the VCM shift at the end of each step.
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vdb vdd vddb 0
xv vcm pd vddb 0 vcm
cw vcm 0 1p
cg vcm 0 0.35p
xr1 vcm bp 0 sky130_fd_pr__res_high_po w=1 l=98.5
c1 bp 0 10p
xr2 vcm hp 0 sky130_fd_pr__res_high_po w=1 l=24.6
c2 hp 0 0.1p
xg hp 0 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
il vcm 0 pwl(0 0 8u 0 8.02u 40u 10u 40u 10.02u 0 11u 0 11.02u -40u 13u -40u 13.02u 0)
.ic v(bp)=0 v(hp)=0 v(vcm)=0
.control
set num_threads=1
save vcm i(vdb) vdd
tran 2n 14u
let vnom = @vdd[dc]
meas tran pd_i find i(vdb) at=1.5u
let pd_i_na = pd_i*1e9
echo "pd_i_na = $&pd_i_na"
meas tran pd_vcm find v(vcm) at=1.5u
let pd_vcm_mv = 1000*pd_vcm
echo "pd_vcm_mv = $&pd_vcm_mv"
meas tran vfin find v(vcm) at=7.5u
meas tran i_idle find i(vdb) at=7u
let i_ua = 1e6*i_idle
echo "i_ua = $&i_ua"
let vcm_err_mv = 1000*(vfin - vnom/2)
echo "vcm_err_mv = $&vcm_err_mv"
let err = abs(v(vcm)/vfin - 1)
meas tran tset when err=0.01 cross=LAST from=2u to=7.5u
let t_rel_us = (tset - 2.01e-6)*1e6
if t_rel_us > 0
  echo "t_rel_us = $&t_rel_us"
end
meas tran vsrc find v(vcm) at=9.99u
meas tran vsnk find v(vcm) at=12.99u
let dv_src_mv = 1000*(vsrc - vfin)
let dv_snk_mv = 1000*(vsnk - vfin)
echo "dv_src_mv = $&dv_src_mv"
echo "dv_snk_mv = $&dv_snk_mv"
.endc
.end
