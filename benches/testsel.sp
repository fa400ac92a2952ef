cascade section select: SEL latch, test enables and the SLICE OR2
.include cells/testsel.spice
* Own bench: one testsel from its own supply, all inputs pwl at VDDA logic levels, 1 ns edges.
* VDDA ramps up in 50 ns with PD high and SEL high: the latch must come up transparent and settle to SEL.
* Loads: 100 fF on TE_A and TE_B (a section's TE gates and their wire), 10 fF on SLICE (a counter input).
* Prints sel_tracks_pd, sel_tracks_te_low, sel_held_te_high, or2_ok (1 = pass); te_glitch_mv, the largest
* move of a held TE_A or TE_B while SEL moves with TE high and across the TE fall that follows; or2_delay_ns,
* the worse of the OR2's rise and fall delays (input and output through VDDA/2), beside or2_rise_ns,
* or2_fall_ns and or2_skew_ns (rise minus fall); i_pd_na, PD high and TE low, the larger of SEL low and
* high, and i_idle_na, PD low, TE low, all static, each averaged over 500 ns or more once settled.
*
*   t (ns)  PD TE SEL SA SB  what
*      0    1  0  1   0  0   supply ramp, 50 ns; sl high at 990; i_pd over 500-1000
*   1000    1  0  0          sl low at 1990; i_pd over 1500-2000
*   2000    1  1  0          PD high and TE high: still transparent
*   2100    1  1  1          sl and TE_B high at 2190
*   2200    1  1  0          sl low and TE_A high at 2290
*   2300    1  0  0
*   2400    0  0  0          PD released: transparent while TE is low
*   2500    0  0  1          SEL set while TE is low
*   2600    0  1  1          TE_B, not TE_A, at 2690
*   2700    0  0  1
*   2800    0  0  0
*   2900    0  1  0          TE_A, not TE_B, at 2990
*   3100    0  1  1          SEL moves with TE high: TE_A and TE_B unmoved over 3050-3300
*   3300    0  0  1          TE falls and the latch takes SEL: TE_B stays low through the fall
*   3500    0  1  1          TE_B, not TE_A, at 3590
*   3700    0  1  0          SEL moves back with TE high: unmoved over 3650-3900
*   3900    0  0  0          TE falls; TE_A stays low through the fall
*   4200               1  0  OR2: SA rise; 4300 SA fall, 4400 SB rise, 4500 SB fall,
*   4600               1  1  4600 SA rise, 4700 SB rise, 4800 both fall
*   5000-6000                all static; i_idle over 5200-6000
.param tr=1n

* SUPPLY
vdd   vdd 0 pwl(0 0 50n {vdd})
vh    half 0 {vdd/2}

* INPUTS
vpd   pd  0 pwl(0 0 50n {vdd} 2400n {vdd} {2400n+tr} 0)
vsel  sel 0 pwl(0 0 50n {vdd} 1000n {vdd} {1000n+tr} 0 2100n 0 {2100n+tr} {vdd} 2200n {vdd} {2200n+tr} 0
+ 2500n 0 {2500n+tr} {vdd} 2800n {vdd} {2800n+tr} 0 3100n 0 {3100n+tr} {vdd} 3700n {vdd} {3700n+tr} 0)
vte   te  0 pwl(0 0 2000n 0 {2000n+tr} {vdd} 2300n {vdd} {2300n+tr} 0 2600n 0 {2600n+tr} {vdd} 2700n {vdd}
+ {2700n+tr} 0 2900n 0 {2900n+tr} {vdd} 3300n {vdd} {3300n+tr} 0 3500n 0 {3500n+tr} {vdd} 3900n {vdd}
+ {3900n+tr} 0)
vsa   sa  0 pwl(0 0 4200n 0 {4200n+tr} {vdd} 4300n {vdd} {4300n+tr} 0 4600n 0 {4600n+tr} {vdd} 4800n {vdd}
+ {4800n+tr} 0)
vsb   sb  0 pwl(0 0 4400n 0 {4400n+tr} {vdd} 4500n {vdd} {4500n+tr} 0 4700n 0 {4700n+tr} {vdd} 4800n {vdd}
+ {4800n+tr} 0)

* DEVICE AND LOADS
x1    te sel pd sa sb te_a te_b slice vdd 0 testsel
cta   te_a 0 100f
ctb   te_b 0 100f
cs    slice 0 10f

.tran 0.05n 6000n
.control
set num_threads=1
save v(half) v(sa) v(sb) v(te_a) v(te_b) v(slice) v(x1.sl) i(vdd)
run

* LEVELS
let vdda = 2*v(half)[0]
let hi = 0.9*vdda
let lo = 0.1*vdda

* PD HIGH: TRANSPARENT
meas tran sl_990 find v(x1.sl) at=990n
meas tran sl_1990 find v(x1.sl) at=1990n
meas tran sl_2190 find v(x1.sl) at=2190n
meas tran sl_2290 find v(x1.sl) at=2290n
meas tran a_2190 find v(te_a) at=2190n
meas tran b_2190 find v(te_b) at=2190n
meas tran a_2290 find v(te_a) at=2290n
meas tran b_2290 find v(te_b) at=2290n
let pd_ok = sl_990 gt hi and sl_1990 lt lo and sl_2190 gt hi and sl_2290 lt lo
let pd_ok = pd_ok and a_2190 lt lo and b_2190 gt hi and a_2290 gt hi and b_2290 lt lo
echo "sel_tracks_pd = $&pd_ok"

* TE LOW: TRANSPARENT
meas tran a_2690 find v(te_a) at=2690n
meas tran b_2690 find v(te_b) at=2690n
meas tran a_2990 find v(te_a) at=2990n
meas tran b_2990 find v(te_b) at=2990n
let low_ok = a_2690 lt lo and b_2690 gt hi and a_2990 gt hi and b_2990 lt lo
echo "sel_tracks_te_low = $&low_ok"

* TE HIGH: HELD
meas tran a1_min min v(te_a) from=3050n to=3300n
meas tran b1_max max v(te_b) from=3050n to=3500n
meas tran b2_min min v(te_b) from=3650n to=3900n
meas tran a2_max max v(te_a) from=3650n to=4100n
meas tran a_3590 find v(te_a) at=3590n
meas tran b_3590 find v(te_b) at=3590n
let glitch = max(vdda - a1_min, vdda - b2_min)
let glitch = max(glitch, b1_max)
let glitch = max(glitch, a2_max)
let held_ok = glitch lt 0.1 and a_3590 lt lo and b_3590 gt hi
let glitch_mv = 1000*glitch
echo "sel_held_te_high = $&held_ok"
echo "te_glitch_mv = $&glitch_mv"

* OR2: LEVELS
meas tran s_00 find v(slice) at=4190n
meas tran s_10 find v(slice) at=4290n
meas tran s_01 find v(slice) at=4490n
meas tran s_00b find v(slice) at=4590n
meas tran s_11 find v(slice) at=4790n
meas tran s_00c find v(slice) at=4890n
let or_ok = s_00 lt lo and s_10 gt hi and s_01 gt hi and s_00b lt lo and s_11 gt hi and s_00c lt lo
echo "or2_ok = $&or_ok"

* OR2: DELAYS
let da = v(sa) - v(half)
let db = v(sb) - v(half)
let ds = v(slice) - v(half)
meas tran ta_r when da=0 rise=1 td=4150n
meas tran ts_ra when ds=0 rise=1 td=4150n
meas tran ta_f when da=0 fall=1 td=4250n
meas tran ts_fa when ds=0 fall=1 td=4250n
meas tran tb_r when db=0 rise=1 td=4350n
meas tran ts_rb when ds=0 rise=1 td=4350n
meas tran tb_f when db=0 fall=1 td=4450n
meas tran ts_fb when ds=0 fall=1 td=4450n
let rise_ns = 1e9*max(ts_ra - ta_r, ts_rb - tb_r)
let fall_ns = 1e9*max(ts_fa - ta_f, ts_fb - tb_f)
let delay_ns = max(rise_ns, fall_ns)
let skew_ns = rise_ns - fall_ns
echo "or2_delay_ns = $&delay_ns"
echo "or2_rise_ns = $&rise_ns"
echo "or2_fall_ns = $&fall_ns"
echo "or2_skew_ns = $&skew_ns"

* SUPPLY CURRENT
meas tran ipd_sel1 avg i(vdd) from=500n to=1000n
meas tran ipd_sel0 avg i(vdd) from=1500n to=2000n
meas tran iidle avg i(vdd) from=5200n to=6000n
let i_pd = -1e9*min(ipd_sel1, ipd_sel0)
let i_idle = -1e9*iidle
echo "i_pd_na = $&i_pd"
echo "i_idle_na = $&i_idle"
.endc
.end
