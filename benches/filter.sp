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
vdd0   vdd0 0   {vdd}
vdd1   vdd1 0   {vdd}
vdd2   vdd2 0   {vdd}
vdd3   vdd3 0   {vdd}
vddl   vddl 0   {vdd}
vddp   vddp 0   {vdd}
vddg   vddg 0   {vdd}
vddb   vddb 0   {vdd}
vel    el   0   0.9

ib10   ib10 0   1u
ib20   ib20 0   1u
ib11   ib11 0   1u
ib21   ib21 0   1u
ib12   ib12 0   1u
ib22   ib22 0   1u
ib13   ib13 0   1u
ib23   ib23 0   1u
ib1l   ib1l 0   1u
ib2l   ib2l 0   1u
ibb0   ibb0 0   2u
ibb1   ibb1 0   2u
ibb2   ibb2 0   2u
ibb3   ibb3 0   2u

* ------------------------------------------------------------------------------
* One biquad per setting, driven through the worst tap impedance
* ------------------------------------------------------------------------------
* Each biquad drives an output buffer into the electrode load, with the
* macro's 20 fF wire estimate on its output. The response is read at the
* biquad output (outN).
vin0   src0 0   dc 0.9 ac 1
rs0    src0 dac0 70k
cd0    dac0 0   0.25p
xq0    vdd0 vss vss vss vss ib10 ib20 dac0 out0 riesine_biquad
cw0    out0 0   20f
xb0    vddb vss vss out0 sine0 sine0 ibb0 riesine_buffer
rl0    sine0 el  20k
cl0    sine0 el  100p

vin1   src1 0   dc 0.9 ac 1
rs1    src1 dac1 70k
cd1    dac1 0   0.25p
xq1    vdd1 vss vss hi  vss ib11 ib21 dac1 out1 riesine_biquad
cw1    out1 0   20f
xb1    vddb vss vss out1 sine1 sine1 ibb1 riesine_buffer
rl1    sine1 el  20k
cl1    sine1 el  100p

vin2   src2 0   dc 0.9 ac 1
rs2    src2 dac2 70k
cd2    dac2 0   0.25p
xq2    vdd2 vss vss vss hi  ib12 ib22 dac2 out2 riesine_biquad
cw2    out2 0   20f
xb2    vddb vss vss out2 sine2 sine2 ibb2 riesine_buffer
rl2    sine2 el  20k
cl2    sine2 el  100p

vin3   src3 0   dc 0.9 ac 1
rs3    src3 dac3 70k
cd3    dac3 0   0.25p
xq3    vdd3 vss vss hi  hi  ib13 ib23 dac3 out3 riesine_biquad
cw3    out3 0   20f
xb3    vddb vss vss out3 sine3 sine3 ibb3 riesine_buffer
rl3    sine3 el  20k
cl3    sine3 el  100p

* ------------------------------------------------------------------------------
* Bank switch leakage and power-down current
* ------------------------------------------------------------------------------
* Both large banks are off at fsel = 3. Their floating bottom plates are held
* 0.1 V below ground and at 1.0 V, the two ends that the plate can reach.
vinl   srcl 0   0.9
rsl    srcl dacl 70k
xql    vddl vss vss hi  hi  ib1l ib2l dacl outl riesine_biquad
vlk1   xql.bc1 0 -0.1
vlk2   xql.bc2 0 1.0

vinp   srcp 0   0.9
rsp    srcp dacp 70k
xqp    vddp vss hi  hi  hi  ibp1 ibp2 dacp outp riesine_biquad

* ------------------------------------------------------------------------------
* OTA transconductance at 0.8 V and 1.0 V common mode, 889 nS
* ------------------------------------------------------------------------------
ibg8   ibg8 0   1u
vp08   pp08 0   dc 0.8 ac 0.5
vn08   pn08 0   dc 0.8 ac 0.5 180
rp08   pp08 ip08 70k
rn08   pn08 in08 70k
vo08   og08 0   0.9
xg08   vddg vss vss hi ibg8 ip08 in08 og08 hi vss vss hi vss hi riesine_ota

ibg10  ibg10 0  1u
vp10   pp10 0   dc 1.0 ac 0.5
vn10   pn10 0   dc 1.0 ac 0.5 180
rp10   pp10 ip10 70k
rn10   pn10 in10 70k
vo10   og10 0   0.9
xg10   vddg vss vss hi ibg10 ip10 in10 og10 hi vss vss hi vss hi riesine_ota

.control
set num_threads=1
option reltol=1e-4

* ------------------------------------------------------------------------------
* Operating point figures
* ------------------------------------------------------------------------------
op
let idd0_ua = -i(vdd0)*1e6
let idd3_ua = -i(vdd3)*1e6
let ipd_na  = -i(vddp)*1e9
echo "idd_fsel0_ua = $&idd0_ua"
echo "idd_fsel3_ua = $&idd3_ua"
echo "ipd_na = $&ipd_na"

let leak = vector(2)
let leak[0] = abs(i(vlk1))
let leak[1] = abs(i(vlk2))
let bank_leak_na = 1e9*vecmax(leak)
echo "bank_leak_na = $&bank_leak_na"

* ------------------------------------------------------------------------------
* Response and gm
* ------------------------------------------------------------------------------
save v(out0) v(out1) v(out2) v(out3) i(vo08) i(vo10)
ac dec 40 1 20meg
let gm08_ns = 1e9*real(i(vo08)[0])
let gm10_ns = 1e9*real(i(vo10)[0])
let gm_cm_pct = 100*(gm10_ns - gm08_ns)/gm08_ns
echo "gm08_ns = $&gm08_ns"
echo "gm10_ns = $&gm10_ns"
echo "gm_cm_pct = $&gm_cm_pct"

let g0 = db(v(out0))
let g1 = db(v(out1))
let g2 = db(v(out2))
let g3 = db(v(out3))
let peak = vector(4)
let peak[0] = vecmax(g0) - g0[0]
let peak[1] = vecmax(g1) - g1[0]
let peak[2] = vecmax(g2) - g2[0]
let peak[3] = vecmax(g3) - g3[0]
let peaking_db = vecmax(peak)
let peak_fsel0_db = peak[0]
let peak_fsel1_db = peak[1]
let peak_fsel2_db = peak[2]
let peak_fsel3_db = peak[3]
echo "peaking_db = $&peaking_db"
echo "peak_fsel0_db = $&peak_fsel0_db"
echo "peak_fsel1_db = $&peak_fsel1_db"
echo "peak_fsel2_db = $&peak_fsel2_db"
echo "peak_fsel3_db = $&peak_fsel3_db"

let level0 = g0[0] - 3
let level1 = g1[0] - 3
let level2 = g2[0] - 3
let level3 = g3[0] - 3
meas ac fc200_hz  when g0=$&level0 fall=last
meas ac fc2k_hz   when g1=$&level1 fall=last
meas ac fc20k_hz  when g2=$&level2 fall=last
meas ac fc200k_hz when g3=$&level3 fall=last




.endc

.end
