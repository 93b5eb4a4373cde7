Riesine buffer loop gain with the electrode load
* ==============================================================================
* buffer_loop.sp  Buffer loop phase margin, bandwidth and current
* ==============================================================================

.include ../spice/riesine_buffer.spice
.include ../spice/riesine_bias.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdd     vdd      0        {vdd}
vsense  vdd      vdd_buf  0
vpd     pd       0        0

vref    ref_src  0        {vdd}
iref    ref_src  ibias    1u
rref    ref_src  ibias    100meg

xbias   vdd 0 pd ibias ib_ota1 ib_ota2 ib_buf  riesine_bias

* OTA bias inputs stand in as their PMOS diodes
xota1   ib_ota1  ib_ota1  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xota2   ib_ota2  ib_ota2  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Buffer with its loop broken at inn
* ------------------------------------------------------------------------------
vcm     cm       0        0.9
rsrc    cm       inp      10k

xdut    vdd_buf 0 pd inp inn out ib_buf vdd_buf riesine_buffer

* The inductor closes the loop at DC only, and the capacitor carries the
* injection, so the AC gain from inn to out is the open loop.
lbreak  out      inn      1e6
cinject inject   inn      1
vinject inject   0        dc 0 ac 1

* electrode load
rload   out      load     20k
cload   out      load     100p
vload   load     0        0.9

* KLU solves this deck's matrices two to three times faster than Sparse 1.3
* and reads the same figures (design notes 73); the deck runs no .noise,
* which KLU breaks.
.option klu

.control
set num_threads=1
save v(out) v(inn) i(vsense)

op
let ibuf_ua = i(vsense)*1e6
echo "ibuf_ua = $&ibuf_ua"

ac dec 40 10 1e9
let loop = -v(out)/v(inn)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_phase_deg find loop_deg at=unity_hz
let phase_margin_deg = 180 + unity_phase_deg
let gbw_mhz = unity_hz/1e6

echo "phase_margin_deg = $&phase_margin_deg"
echo "gbw_mhz = $&gbw_mhz"
.endc

.end
