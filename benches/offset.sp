riesine offset bench
* ==============================================================================
* offset.sp  Output offset from the string midpoint, four cutoffs
* ==============================================================================

.include ../spice/riesine_array.spice
.include ../spice/riesine_biquad.spice
.include ../spice/riesine_ota.spice
.include ../spice/riesine_bias.spice
.include ../spice/riesine_buffer.spice

.csparam supply = {vdd}

* supplies and references
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vpd    pd     0 0
vrefh  refh_src 0 1.0
vrefl  refl_src 0 0.8
rrefh  refh_src refh 100
rrefl  refl_src refl 100
iibias vbench ibias dc 1u
ribias vbench ibias 100meg
vmid   mid 0 0.9

* cutoff select, stepped by the control block
vfsel0 fsel0 0 0
vfsel1 fsel1 0 0

* middle tap held
vsel0 sel0 0 0
vseln0 seln0 0 {vdd}
vsel1 sel1 0 0
vseln1 seln1 0 {vdd}
vsel2 sel2 0 0
vseln2 seln2 0 {vdd}
vsel3 sel3 0 0
vseln3 seln3 0 {vdd}
vsel4 sel4 0 0
vseln4 seln4 0 {vdd}
vsel5 sel5 0 0
vseln5 seln5 0 {vdd}
vsel6 sel6 0 0
vseln6 seln6 0 {vdd}
vsel7 sel7 0 0
vseln7 seln7 0 {vdd}
vsel8 sel8 0 0
vseln8 seln8 0 {vdd}
vsel9 sel9 0 0
vseln9 seln9 0 {vdd}
vsel10 sel10 0 0
vseln10 seln10 0 {vdd}
vsel11 sel11 0 0
vseln11 seln11 0 {vdd}
vsel12 sel12 0 0
vseln12 seln12 0 {vdd}
vsel13 sel13 0 0
vseln13 seln13 0 {vdd}
vsel14 sel14 0 0
vseln14 seln14 0 {vdd}
vsel15 sel15 0 0
vseln15 seln15 0 {vdd}
vsel16 sel16 0 {vdd}
vseln16 seln16 0 0
vsel17 sel17 0 0
vseln17 seln17 0 {vdd}
vsel18 sel18 0 0
vseln18 seln18 0 {vdd}
vsel19 sel19 0 0
vseln19 seln19 0 {vdd}
vsel20 sel20 0 0
vseln20 seln20 0 {vdd}
vsel21 sel21 0 0
vseln21 seln21 0 {vdd}
vsel22 sel22 0 0
vseln22 seln22 0 {vdd}
vsel23 sel23 0 0
vseln23 seln23 0 {vdd}
vsel24 sel24 0 0
vseln24 seln24 0 {vdd}
vsel25 sel25 0 0
vseln25 seln25 0 {vdd}
vsel26 sel26 0 0
vseln26 seln26 0 {vdd}
vsel27 sel27 0 0
vseln27 seln27 0 {vdd}
vsel28 sel28 0 0
vseln28 seln28 0 {vdd}
vsel29 sel29 0 0
vseln29 seln29 0 {vdd}
vsel30 sel30 0 0
vseln30 seln30 0 {vdd}
vsel31 sel31 0 0
vseln31 seln31 0 {vdd}
vsel32 sel32 0 0
vseln32 seln32 0 {vdd}

xarray vdd 0 pd refh refl dac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10
+ seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21
+ seln22 seln23 seln24 seln25 seln26 seln27 seln28 seln29 seln30 seln31 seln32
+ riesine_array
xbias   vdd 0 pd ibias ib_ota1 ib_ota2 ib_buf riesine_bias
xbiquad vdd 0 pd fsel0 fsel1 ib_ota1 ib_ota2 dac filtered ready riesine_biquad
xbuffer vdd 0 pd filtered sine sine ib_buf ready riesine_buffer
rload sine mid 20k
cload sine mid 100p

* KLU solves this deck's matrices two to three times faster than Sparse 1.3
* and reads the same figures (design notes 73); the deck runs no .noise,
* which KLU breaks.
.option klu
* Every operating point here falls through to gmin stepping, so the first
* Newton attempt only costs time; skipping it reads the same figures
* (design notes 73).
.option noopiter

.control
set num_threads=1
let offsets = vector(4)
let code = 0
while code < 4
  let bit0 = code % 2
  let bit1 = floor(code / 2)
  let level0 = bit0 * supply
  let level1 = bit1 * supply
  alter vfsel0 dc = $&level0
  alter vfsel1 dc = $&level1
  op
  let reading = 1e3 * (v(sine) - (v(refh) + v(refl)) / 2)
  let offsets[code] = reading
  echo "offset_fsel$&code = $&reading"
  let code = code + 1
end
echo $&offsets > offset_mv.txt
.endc
.end
