riesine model responses of the filter and buffer
* ==============================================================================
* model_filter.sp  Offsets and AC responses of biquad and buffer
* ==============================================================================

.include ../spice/riesine_biquad.spice
.include ../spice/riesine_ota.spice
.include ../spice/riesine_bias.spice
.include ../spice/riesine_buffer.spice

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------
vdd    vdd      0 {vdd}
vhigh  high     0 {vdd}
vin    dac      0 dc 0.9 ac 1
iibias vdd      ibias dc 1u
vmid   mid      0 0.9

* ------------------------------------------------------------------------------
* 200 kHz biquad, buffer and electrode load
* ------------------------------------------------------------------------------
xbias   vdd 0 0 ibias ib_ota1 ib_ota2 ib_buf riesine_bias
xbiquad vdd 0 0 high high ib_ota1 ib_ota2 dac filtered ready riesine_biquad
xbuffer vdd 0 0 filtered sine sine ib_buf ready riesine_buffer
rload sine mid 20k
cload sine mid 100p

.control
set num_threads=1
set numdgt=10
option reltol=1e-4
option klu

* ------------------------------------------------------------------------------
* Offsets and responses
* ------------------------------------------------------------------------------
op
let filter_offset = v(filtered) - v(dac)
let buffer_offset = v(sine) - v(filtered)
echo "filter_offset $&filter_offset"
echo "buffer_offset $&buffer_offset"

ac dec 10 1k 10meg
let input_re = real(-i(vin))
let input_im = imag(-i(vin))
let filter_re = real(v(filtered))
let filter_im = imag(v(filtered))
let buffer_re = real(v(sine)/v(filtered))
let buffer_im = imag(v(sine)/v(filtered))
wrdata model_filter_ac.txt input_re input_im filter_re filter_im buffer_re buffer_im
.endc

.end
