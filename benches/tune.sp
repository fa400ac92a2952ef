cisquad centre frequency at the two ends of the IREF span
* The span is 3.2 uA to 32 uA, ten to one; each end's BP sweep goes to cisquad.post.
.include cells/cisquad.spice
.include benches/fixture.spice
.param iref=3.2u

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 0
vte te 0 0
vsrc src 0 dc {vmid} ac 1
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te lp bp hp slice cisquad
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LOW END
alterparam iref = 3.2e-6
reset
ac dec 200 100k 30meg
wrdata tune_low.txt vm(bp)

* HIGH END
alterparam iref = 32e-6
reset
ac dec 200 100k 30meg
wrdata tune_high.txt vm(bp)

echo "span = 10"
.endc
.end
