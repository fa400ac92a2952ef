cisquad4 supply current in power-down, both sections
* PD is held high from the operating point on, with the IREF mirror fed by 10 uA; the supply current
* is averaged over 2-3 us of a transient, not taken from .op. The mirror's output device sits on
* VDDA, so whatever it still delivers into the IREF pin is counted. The counter is not in this deck: the
* command `cisquad.pd_bench benches/c4_pd.sp` runs it, then synthesises the counter, simulates its cells as
* the kit's transistors with PD high and the clock running, and adds that current; the kit's Liberty gives
* the same share again as a printed estimate.
.include cells/cisquad4.spice
.include benches/fixture.spice
.param iref=10u

* SUPPLIES AND REFERENCE
vdda vdda 0 {vdd}
vref vref 0 {vdd}
iref g 0 {iref}
xmirror vdda vref g iref iref_mirror

* CONTROLS AND SOURCE
vpd pd 0 {vdd}
vte te 0 0
vsel sel 0 0
vsrc src 0 dc {vmid}
rsrc src in 1k

* CIRCUIT AND LOADS
xdut vdda 0 in iref pd te sel lp bp hp bp_a slice cisquad4
xload_lp lp 0 gate_load
xload_bp bp 0 gate_load
xload_hp hp 0 gate_load

.control
set num_threads=1
save i(vdda) i(vsrc)
tran 5n 3u 0 10n
meas tran x_idd avg i(vdda) from=2u to=3u
meas tran x_iin avg i(vsrc) from=2u to=3u
let i_analog_ua = -x_idd*1e6
let i_in_ua = -x_iin*1e6
echo "i_analog_ua = $&i_analog_ua"
echo "i_in_ua = $&i_in_ua"
echo $&i_analog_ua > pd_analog_ua.txt
.endc
.end
