vdga_core P capacitance and test-mode beta lag
.include cells/vdga.spice
.include benches/fixture.spice
* Own bench (tracking budget, DR-7): cp_ff = capacitance at P with TGin closed (IN fed through 1 Mohm, TE = 0);
* beta_lag_ns = delay of P behind BP at 2 MHz in test mode (TE = 1: BP -> gmB copy -> W (1/gmC) -> TGw -> P),
* beta_ac = |P/BP| there. BP driven, LP and HP held at VCM. IREF = 10 uA unless --at iref=...
.param iref=10u te_on=0
vdd vdda 0 {vdd}
ibn vdda vbn {iref/4}
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcm vcm 0 {vmid}
vsrc src 0 dc {vmid} ac 1
rsrc src in 1meg
vbp bp 0 dc {vmid} ac 0
vlp lp 0 {vmid}
vhp hp 0 {vmid}
vte te 0 {te_on*vdd}
xdut in p w bp lp hp vcm vbn 0 te 0 vdda 0 vdga
.control
set num_threads=1
ac lin 3 1k 2meg
let h = v(p)
let y = (1/h[2] - 1)/1e6
let cp = imag(y)/(2*pi*2e6)*1e15
echo "cp_ff = $&cp"
alterparam te_on=1
reset
alter @vsrc[acmag]=0
alter @vbp[acmag]=1
ac lin 3 1k 2meg
let hp = v(p)
let ph = cph(hp)
let lag = -ph[2]/(2*pi*2e6)*1e9
let b = abs(hp[2])
echo "beta_lag_ns = $&lag"
echo "beta_ac = $&b"
.endc
.end
