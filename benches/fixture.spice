* bench fixtures: the mid-rail level, the reference-current mirror and the next-stage gate load

* IN's DC and the block benches' mid-rail: the vcm cell's divider ratio
.param vmid = {0.52*vdd}

* IREF source: a pfet_01v8 mirror whose output device sits on VDDA, so that the reference current is
* counted as supply current; its diode side hangs on the bench supply VREF and is not counted
.subckt iref_mirror VDDA VREF G OUT
* W/L = 20: saturated with 0.25 V across it at 32 uA, slow corner
xdiode G G VREF VREF sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xout OUT G VDDA VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends iref_mirror

* next-stage gate on LP, BP or HP
.subckt gate_load IN VSS
xload VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends gate_load
