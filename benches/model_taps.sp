riesine model tap voltages from the drawn array
* ==============================================================================
* model_taps.sp  Tap voltages and source resistances of the array
* ==============================================================================

.include ../spice/riesine_array.spice

.csparam vdd_level = {vdd}

* ------------------------------------------------------------------------------
* Supplies, references and selects
* ------------------------------------------------------------------------------
vdd    vdd      0 {vdd}
vrefh  refh_src 0 1.0
vrefl  refl_src 0 0.8
rrefh  refh_src refh 100
rrefl  refl_src refl 100

vsel0  sel0  0 dc 0
vsel1  sel1  0 dc 0
vsel2  sel2  0 dc 0
vsel3  sel3  0 dc 0
vsel4  sel4  0 dc 0
vsel5  sel5  0 dc 0
vsel6  sel6  0 dc 0
vsel7  sel7  0 dc 0
vsel8  sel8  0 dc 0
vsel9  sel9  0 dc 0
vsel10 sel10 0 dc 0
vsel11 sel11 0 dc 0
vsel12 sel12 0 dc 0
vsel13 sel13 0 dc 0
vsel14 sel14 0 dc 0
vsel15 sel15 0 dc 0
vsel16 sel16 0 dc 0
vsel17 sel17 0 dc 0
vsel18 sel18 0 dc 0
vsel19 sel19 0 dc 0
vsel20 sel20 0 dc 0
vsel21 sel21 0 dc 0
vsel22 sel22 0 dc 0
vsel23 sel23 0 dc 0
vsel24 sel24 0 dc 0
vsel25 sel25 0 dc 0
vsel26 sel26 0 dc 0
vsel27 sel27 0 dc 0
vsel28 sel28 0 dc 0
vsel29 sel29 0 dc 0
vsel30 sel30 0 dc 0
vsel31 sel31 0 dc 0
vsel32 sel32 0 dc 0
bseln0  seln0  0 v = {vdd} - v(sel0)
bseln1  seln1  0 v = {vdd} - v(sel1)
bseln2  seln2  0 v = {vdd} - v(sel2)
bseln3  seln3  0 v = {vdd} - v(sel3)
bseln4  seln4  0 v = {vdd} - v(sel4)
bseln5  seln5  0 v = {vdd} - v(sel5)
bseln6  seln6  0 v = {vdd} - v(sel6)
bseln7  seln7  0 v = {vdd} - v(sel7)
bseln8  seln8  0 v = {vdd} - v(sel8)
bseln9  seln9  0 v = {vdd} - v(sel9)
bseln10 seln10 0 v = {vdd} - v(sel10)
bseln11 seln11 0 v = {vdd} - v(sel11)
bseln12 seln12 0 v = {vdd} - v(sel12)
bseln13 seln13 0 v = {vdd} - v(sel13)
bseln14 seln14 0 v = {vdd} - v(sel14)
bseln15 seln15 0 v = {vdd} - v(sel15)
bseln16 seln16 0 v = {vdd} - v(sel16)
bseln17 seln17 0 v = {vdd} - v(sel17)
bseln18 seln18 0 v = {vdd} - v(sel18)
bseln19 seln19 0 v = {vdd} - v(sel19)
bseln20 seln20 0 v = {vdd} - v(sel20)
bseln21 seln21 0 v = {vdd} - v(sel21)
bseln22 seln22 0 v = {vdd} - v(sel22)
bseln23 seln23 0 v = {vdd} - v(sel23)
bseln24 seln24 0 v = {vdd} - v(sel24)
bseln25 seln25 0 v = {vdd} - v(sel25)
bseln26 seln26 0 v = {vdd} - v(sel26)
bseln27 seln27 0 v = {vdd} - v(sel27)
bseln28 seln28 0 v = {vdd} - v(sel28)
bseln29 seln29 0 v = {vdd} - v(sel29)
bseln30 seln30 0 v = {vdd} - v(sel30)
bseln31 seln31 0 v = {vdd} - v(sel31)
bseln32 seln32 0 v = {vdd} - v(sel32)

xarray vdd 0 0 refh refl dac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10
+ seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21
+ seln22 seln23 seln24 seln25 seln26 seln27 seln28 seln29 seln30 seln31 seln32
+ riesine_array
iprobe 0 dac dc 0 ac 1

.control
set num_threads=1
set numdgt=10
option reltol=1e-4
option klu

* Each tap is selected alone, then 1 uA drawn from dac gives its resistance
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  alter vsel$tap dc = $&vdd_level
  alter iprobe dc = 0
  op
  let tap_open = v(dac)
  echo "tap_open $tap $&tap_open"
  alter iprobe dc = 1u
  op
  let tap_loaded = v(dac)
  echo "tap_loaded $tap $&tap_loaded"
  alter vsel$tap dc = 0
end

* With every tap off, dac holds only its own capacitance. A tap change
* leaves that charge, and nothing on the string, at the wrong voltage.
alter iprobe dc = 0
ac dec 5 100k 10meg
let dac_re = real(v(dac))
let dac_im = imag(v(dac))
wrdata model_taps_ac.txt dac_re dac_im
.endc

.end
