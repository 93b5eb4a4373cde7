riesine filter bench
* ==============================================================================
* filter.sp  Biquad response, OTA gm and bank switch leakage
* ==============================================================================

.include ../spice/riesine_ota.spice
.include ../spice/riesine_biquad.spice
.include ../spice/riesine_buffer.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vss    vss  0   0
vhi    hi   0   {vdd}
vddq   vddq 0   {vdd}
vddl   vddl 0   {vdd}
vddp   vddp 0   {vdd}
vddg   vddg 0   {vdd}
vddb   vddb 0   {vdd}
vel    el   0   0.9
.csparam supply = {vdd}

ib1q   ib1q 0   1u
ib2q   ib2q 0   1u
ib1l   ib1l 0   1u
ib2l   ib2l 0   1u
ibbq   ibbq 0   2u

* ------------------------------------------------------------------------------
* One biquad, stepped through the four settings
* ------------------------------------------------------------------------------
* The biquad drives an output buffer into the electrode load, with the macro's
* 20 fF wire estimate on its output, and is driven through the worst tap
* impedance. The control block steps fsel through its four codes with an AC
* run at each, which solves its own operating point; the response is read at
* the biquad output (outq). One stepped biquad holds about 2 GB less than four
* side by side (2.75 against 4.84 GB at tt), so the filter run is no longer the
* largest run of CI (design notes 73).
vf0    f0   0   0
vf1    f1   0   0
vinq   srcq 0   dc 0.9 ac 1
rsq    srcq dacq 70k
cdq    dacq 0   0.25p
xqq    vddq vss vss f0  f1  ib1q ib2q dacq outq rdyq riesine_biquad
cwq    outq 0   20f
xbq    vddb vss vss outq sineq sineq ibbq rdyq riesine_buffer
rlq    sineq el  20k
clq    sineq el  100p

* ------------------------------------------------------------------------------
* Bank switch leakage and power-down current
* ------------------------------------------------------------------------------
* Both large banks are off at fsel = 3. Their floating bottom plates are held
* 0.1 V below ground and at 1.0 V, the two ends that the plate can reach.
vinl   srcl 0   0.9
rsl    srcl dacl 70k
xql    vddl vss vss hi  hi  ib1l ib2l dacl outl rdyl riesine_biquad
vlk1   xql.bc1 0 -0.1
vlk2   xql.bc2 0 1.0

vinp   srcp 0   0.9
rsp    srcp dacp 70k
xqp    vddp vss hi  hi  hi  ibp1 ibp2 dacp outp rdyp riesine_biquad

* ------------------------------------------------------------------------------
* OTA transconductance at 0.8 V and 1.0 V common mode, 889 nS
* ------------------------------------------------------------------------------
ibg8   ibg8 0   1u
vp08   pp08 0   dc 0.8 ac 0.5
vn08   pn08 0   dc 0.8 ac 0.5 180
rp08   pp08 ip08 70k
rn08   pn08 in08 70k
vo08   og08 0   0.9
xg08   vddg vss vss hi ibg8 ip08 in08 og08 hi vss vss hi vss hi rdy08 riesine_ota

ibg10  ibg10 0  1u
vp10   pp10 0   dc 1.0 ac 0.5
vn10   pn10 0   dc 1.0 ac 0.5 180
rp10   pp10 ip10 70k
rn10   pn10 in10 70k
vo10   og10 0   0.9
xg10   vddg vss vss hi ibg10 ip10 in10 og10 hi vss vss hi vss hi rdy10 riesine_ota

* KLU solves this deck's matrices two to three times faster than Sparse 1.3
* and reads the same figures (design notes 73); the deck runs no .noise,
* which KLU breaks.
.option klu

.control
set num_threads=1
option reltol=1e-4

* ------------------------------------------------------------------------------
* Power-down, bank leakage and gm (fsel 0 on the stepped biquad)
* ------------------------------------------------------------------------------
op
let idd0_ua = -i(vddq)*1e6
let ipd_na  = -i(vddp)*1e9
echo "idd_fsel0_ua = $&idd0_ua"
echo "ipd_na = $&ipd_na"

let leak = vector(2)
let leak[0] = abs(i(vlk1))
let leak[1] = abs(i(vlk2))
let bank_leak_na = 1e9*vecmax(leak)
echo "bank_leak_na = $&bank_leak_na"

save v(outq) i(vo08) i(vo10) i(vddq)
ac dec 40 1 20meg
let gm08_ns = 1e9*real(i(vo08)[0])
let gm10_ns = 1e9*real(i(vo10)[0])
let gm_cm_pct = 100*(gm10_ns - gm08_ns)/gm08_ns
echo "gm08_ns = $&gm08_ns"
echo "gm10_ns = $&gm10_ns"
echo "gm_cm_pct = $&gm_cm_pct"

* ------------------------------------------------------------------------------
* Response at each setting
* ------------------------------------------------------------------------------
let g0 = db(v(outq))
let level = g0[0] - 3
meas ac fc200_hz when g0=$&level fall=last
let peak_fsel0_db = vecmax(g0) - g0[0]

alter vf0 dc = $&supply
ac dec 40 1 20meg
let g1 = db(v(outq))
let level = g1[0] - 3
meas ac fc2k_hz when g1=$&level fall=last
let peak_fsel1_db = vecmax(g1) - g1[0]

alter vf0 dc = 0
alter vf1 dc = $&supply
ac dec 40 1 20meg
let g2 = db(v(outq))
let level = g2[0] - 3
meas ac fc20k_hz when g2=$&level fall=last
let peak_fsel2_db = vecmax(g2) - g2[0]

alter vf0 dc = $&supply
op
let idd3_ua = -i(vddq)*1e6
echo "idd_fsel3_ua = $&idd3_ua"
ac dec 40 1 20meg
let g3 = db(v(outq))
let level = g3[0] - 3
meas ac fc200k_hz when g3=$&level fall=last
let peak_fsel3_db = vecmax(g3) - g3[0]

* The four AC runs share one frequency list, and this batch run names their
* plots ac1 to ac4 in order; gather them in the last.
let g0 = ac1.g0
let g1 = ac2.g1
let g2 = ac3.g2
let peak_fsel0_db = ac1.peak_fsel0_db
let peak_fsel1_db = ac2.peak_fsel1_db
let peak_fsel2_db = ac3.peak_fsel2_db
let peak = vector(4)
let peak[0] = peak_fsel0_db
let peak[1] = peak_fsel1_db
let peak[2] = peak_fsel2_db
let peak[3] = peak_fsel3_db
let peaking_db = vecmax(peak)
echo "peaking_db = $&peaking_db"
echo "peak_fsel0_db = $&peak_fsel0_db"
echo "peak_fsel1_db = $&peak_fsel1_db"
echo "peak_fsel2_db = $&peak_fsel2_db"
echo "peak_fsel3_db = $&peak_fsel3_db"

* Responses for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata filter_response.txt g0 g1 g2 g3
.endc

.end
