riesine lag bench of the filter and buffer
* ==============================================================================
* lag.sp  Filter and buffer gain and phase at every div code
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
ibb0   ibb0 0   2u
ibb1   ibb1 0   2u
ibb2   ibb2 0   2u
ibb3   ibb3 0   2u

* ------------------------------------------------------------------------------
* One path per setting
* ------------------------------------------------------------------------------
* The filter bench's set-up: the worst tap impedance into the biquad, the
* macro's wire estimates on filtered and sine, the electrode load on sineN.
vin0   src0 0   dc 0.9 ac 1
rs0    src0 dac0 70k
cd0    dac0 0   0.25p
xq0    vdd0 vss vss vss vss ib10 ib20 dac0 out0 rdy0 riesine_biquad
cw0    out0 0   20f
xb0    vddb vss vss out0 sine0 sine0 ibb0 rdy0 riesine_buffer
cs0    sine0 0  60f
rl0    sine0 el  20k
cl0    sine0 el  100p

vin1   src1 0   dc 0.9 ac 1
rs1    src1 dac1 70k
cd1    dac1 0   0.25p
xq1    vdd1 vss vss hi  vss ib11 ib21 dac1 out1 rdy1 riesine_biquad
cw1    out1 0   20f
xb1    vddb vss vss out1 sine1 sine1 ibb1 rdy1 riesine_buffer
cs1    sine1 0  60f
rl1    sine1 el  20k
cl1    sine1 el  100p

vin2   src2 0   dc 0.9 ac 1
rs2    src2 dac2 70k
cd2    dac2 0   0.25p
xq2    vdd2 vss vss vss hi  ib12 ib22 dac2 out2 rdy2 riesine_biquad
cw2    out2 0   20f
xb2    vddb vss vss out2 sine2 sine2 ibb2 rdy2 riesine_buffer
cs2    sine2 0  60f
rl2    sine2 el  20k
cl2    sine2 el  100p

vin3   src3 0   dc 0.9 ac 1
rs3    src3 dac3 70k
cd3    dac3 0   0.25p
xq3    vdd3 vss vss hi  hi  ib13 ib23 dac3 out3 rdy3 riesine_biquad
cw3    out3 0   20f
xb3    vddb vss vss out3 sine3 sine3 ibb3 rdy3 riesine_buffer
cs3    sine3 0  60f
rl3    sine3 el  20k
cl3    sine3 el  100p

* KLU solves this deck's matrices two to three times faster than Sparse 1.3
* and reads the same figures (design notes 73); the deck runs no .noise,
* which KLU breaks.
.option klu

.control
set num_threads=1
option reltol=1e-4

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* The sweep starts 16 octaves below div 13, so its first point stands for DC
* in gain and phase. 63 f at div 0 is 2.46 MHz.
save v(sine0) v(sine1) v(sine2) v(sine3)
ac oct 16 0.298023223876953 5meg

* ------------------------------------------------------------------------------
* Gain, lag and image attenuation
* ------------------------------------------------------------------------------
* The phase is unwrapped along the sweep (cph), so the lag reads past 180
* degrees without a jump. A failed meas keeps its old value, so each result is
* dropped first and a failure leaves the next let without its vector.
let k = 0
while k < 4
  set fsel = "$&k"
  let gain = db(v(sine{$fsel}))
  let phase = cph(v(sine{$fsel}))*180/pi
  let dc_gain = gain[0]
  let dc_phase = phase[0]
  echo "dc_gain_f{$fsel}_db = $&dc_gain"
  echo "dc_phase_f{$fsel}_deg = $&dc_phase"

  let d = 0
  while d < 14
    set code = "$&d"
    let f = 39062.5/2^d
    let f_image = 63*f
    unlet gain_at phase_at image_at
    meas ac gain_at find gain at=$&f > /dev/null
    meas ac phase_at find phase at=$&f > /dev/null
    meas ac image_at find gain at=$&f_image > /dev/null
    let att = dc_gain - gain_at
    let lag = -phase_at
    let image = dc_gain - image_at
    echo "att_f{$fsel}_d{$code}_db = $&att"
    echo "lag_f{$fsel}_d{$code}_deg = $&lag"
    echo "image_f{$fsel}_d{$code}_db = $&image"
    let d = d + 1
  end

  let k = k + 1
end
.endc

.end
