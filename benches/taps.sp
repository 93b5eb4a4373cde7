riesine taps bench
* ==============================================================================
* taps.sp  Tap voltages of the string against their designed values
* ==============================================================================

.include ../spice/riesine_array.spice

.param vrefh=1.0 vrefl=0.8
.csparam supply={vdd}

* supplies and references
vdd  vdd  0 {vdd}
vpd  pd   0 0
vrh  refh_src 0 {vrefh}
vrl  refl_src 0 {vrefl}
rrh  refh_src refh 10
rrl  refl_src refl 10

* tap selects, all open
vsel0 sel0 0 dc 0
vseln0 seln0 0 dc {vdd}
vsel1 sel1 0 dc 0
vseln1 seln1 0 dc {vdd}
vsel2 sel2 0 dc 0
vseln2 seln2 0 dc {vdd}
vsel3 sel3 0 dc 0
vseln3 seln3 0 dc {vdd}
vsel4 sel4 0 dc 0
vseln4 seln4 0 dc {vdd}
vsel5 sel5 0 dc 0
vseln5 seln5 0 dc {vdd}
vsel6 sel6 0 dc 0
vseln6 seln6 0 dc {vdd}
vsel7 sel7 0 dc 0
vseln7 seln7 0 dc {vdd}
vsel8 sel8 0 dc 0
vseln8 seln8 0 dc {vdd}
vsel9 sel9 0 dc 0
vseln9 seln9 0 dc {vdd}
vsel10 sel10 0 dc 0
vseln10 seln10 0 dc {vdd}
vsel11 sel11 0 dc 0
vseln11 seln11 0 dc {vdd}
vsel12 sel12 0 dc 0
vseln12 seln12 0 dc {vdd}
vsel13 sel13 0 dc 0
vseln13 seln13 0 dc {vdd}
vsel14 sel14 0 dc 0
vseln14 seln14 0 dc {vdd}
vsel15 sel15 0 dc 0
vseln15 seln15 0 dc {vdd}
vsel16 sel16 0 dc 0
vseln16 seln16 0 dc {vdd}
vsel17 sel17 0 dc 0
vseln17 seln17 0 dc {vdd}
vsel18 sel18 0 dc 0
vseln18 seln18 0 dc {vdd}
vsel19 sel19 0 dc 0
vseln19 seln19 0 dc {vdd}
vsel20 sel20 0 dc 0
vseln20 seln20 0 dc {vdd}
vsel21 sel21 0 dc 0
vseln21 seln21 0 dc {vdd}
vsel22 sel22 0 dc 0
vseln22 seln22 0 dc {vdd}
vsel23 sel23 0 dc 0
vseln23 seln23 0 dc {vdd}
vsel24 sel24 0 dc 0
vseln24 seln24 0 dc {vdd}
vsel25 sel25 0 dc 0
vseln25 seln25 0 dc {vdd}
vsel26 sel26 0 dc 0
vseln26 seln26 0 dc {vdd}
vsel27 sel27 0 dc 0
vseln27 seln27 0 dc {vdd}
vsel28 sel28 0 dc 0
vseln28 seln28 0 dc {vdd}
vsel29 sel29 0 dc 0
vseln29 seln29 0 dc {vdd}
vsel30 sel30 0 dc 0
vseln30 seln30 0 dc {vdd}
vsel31 sel31 0 dc 0
vseln31 seln31 0 dc {vdd}
vsel32 sel32 0 dc 0
vseln32 seln32 0 dc {vdd}

xarray vdd 0 pd refh refl dac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10
+ seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21
+ seln22 seln23 seln24 seln25 seln26 seln27 seln28 seln29 seln30 seln31 seln32
+ riesine_array

* input of the filter
cdac dac 0 50f

* KLU solves this deck's matrices two to three times faster than Sparse 1.3
* and reads the same figures (design notes 73); the deck runs no .noise,
* which KLU breaks.
.option klu

.control
set num_threads=1
let taps = 33
let units = vector(33)
let errors = vector(33)
let k = 0
while k < taps
  let units[k] = floor(500 * (1 - cos(pi * k / 32)) + 0.5)
  let k = k + 1
end

* select each tap in turn and read dac
let k = 0
while k < taps
  set index = $&k
  alter vsel$index dc = $&supply
  alter vseln$index dc = 0
  op
  let span = v(refh) - v(refl)
  let designed = v(refl) + span * units[k] / 1000
  let errors[k] = 100 * (v(dac) - designed) / span
  alter vsel$index dc = 0
  alter vseln$index dc = $&supply
  let k = k + 1
end

* every reading goes to the post script, which picks the worst
echo $&errors > worst_error_pct.txt
.endc
.end
