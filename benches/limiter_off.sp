limiter off state
.include benches/fixture.spice
* Off with TE = 0 (PD = 0), and with PD = 1 (TE = 1): leak_na, the worst |current| into BP for BP within
* REF +- 200 mV; cbp_ff, the capacitance at BP at 2 MHz with BP at REF; ioff_na, the supply current.
* On (TE = 1, PD = 0), BP at REF: cbp_on_ff (capacitance at BP), cref_ff (capacitance at REF, the larger of
* on and off) and ref_na (the largest DC current drawn from REF, on and off). REF is a source at VDDA/2;
* VBK from kref held on (it stays biased in PD here: the limiter must block on its own).
.param iref=10u
vdd vdd 0 {vdd}
vpd pd 0 0
vte te 0 0
ib vdd vbn {iref/4}
xvb vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBK from the test-mode reference, held on
vkon kon 0 {vdd}
vkoff koff 0 0
xk vbk koff vbn vdd 0 kref
vref ref0 0 {vmid}
vrm ref0 ref dc 0 ac 0
vbp bp ref0 dc 0 ac 1
vdl vdd vddl 0
xl bp ref te pd vbk vddl 0 limiter
.control
set num_threads=1
let vnom = @vdd[dc]
let leak = 0
let cmax = 0
let imax = 0
let crmax = 0
let irmax = 0
let con = 0
foreach mode 1 2 3
  if $mode = 1
    alter vte dc = 0
    alter vpd dc = 0
  end
  if $mode = 2
    alter vte dc = $&vnom
    alter vpd dc = $&vnom
  end
  if $mode = 3
    alter vte dc = $&vnom
    alter vpd dc = 0
  end
  if $mode < 3
    dc vbp -0.2 0.2 0.005
    let il = abs(i(vbp))
    let lm = vecmax(il)
    if lm > leak
      let leak = lm
    end
  end
  op
  if abs(i(vrm)) > irmax
    let irmax = abs(i(vrm))
  end
  if $mode < 3
    if i(vdl) > imax
      let imax = i(vdl)
    end
  end
  alter vbp acmag = 1
  alter vrm acmag = 0
  ac lin 1 2e6 2e6
  let cx = imag(-i(vbp))/(2*pi*2e6)
  if $mode < 3
    if cx > cmax
      let cmax = cx
    end
  else
    let con = cx
  end
  alter vbp acmag = 0
  alter vrm acmag = 1
  ac lin 1 2e6 2e6
  let cr = -imag(i(vrm))/(2*pi*2e6)
  if cr > crmax
    let crmax = cr
  end
end
let leak_na = 1e9*leak
let cbp_ff = 1e15*cmax
let ioff_na = 1e9*imax
let cbp_on_ff = 1e15*con
let cref_ff = 1e15*crmax
let ref_na = 1e9*irmax
echo "leak_na = $&leak_na"
echo "cbp_ff = $&cbp_ff"
echo "ioff_na = $&ioff_na"
echo "cbp_on_ff = $&cbp_on_ff"
echo "cref_ff = $&cref_ff"
echo "ref_na = $&ref_na"
.endc
.end
