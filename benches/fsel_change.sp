riesine cutoff select changed while the sine runs
* ==============================================================================
* fsel_change.sp  fsel stepped from 3 to 2 during operation
* ==============================================================================
* Prints the setting that the biquad holds at the end (held_fsel) and the
* largest difference of sine from its value one period earlier between the
* step and the end (fsel_change_mv, signed).

.include ../spice/riesine_array.spice
.include ../spice/riesine_setting.spice
.include ../spice/riesine_biquad.spice
.include ../spice/riesine_ota.spice
.include ../spice/riesine_bias.spice
.include ../spice/riesine_buffer.spice
.include select_sequence.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* At fsel 3 the output repeats from about 27 us after release, so the step
* comes 55 us after release, and the run ends a period and 1 us after it.
.param t_pd     = 2u
.param t_period = 25.6u
.param t_change = {t_pd + 55u}
.param t_stop   = {t_change + t_period + 1u}
.param t_edge   = 1n
.csparam t_stop   = {t_stop}
.csparam t_change = {t_change}
.csparam t_period = {t_period}
.csparam supply   = {vdd}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* vdd feeds the analog path alone; the kit cells and the bias current run
* from vbench.
vdd    vdd      0 {vdd}
vbench vbench   0 {vdd}
vrefh  refh_src 0 1.0
vrefl  refl_src 0 0.8
rrefh  refh_src refh 100
rrefl  refl_src refl 100
iibias vbench   ibias dc 1u
ribias vbench   ibias 100meg
vmid   mid      0 0.9

* ------------------------------------------------------------------------------
* Power-down and cutoff select through kit cells
* ------------------------------------------------------------------------------
* fsel goes from 3 to 2 while the sine runs.
vpd    pd_src  0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vfs0   fs0_src 0 pwl(0 {vdd} {t_change} {vdd} {t_change + t_edge} 0)
vhigh  high    0 {vdd}
xpdbuf pd_src  0 0 vbench vbench pd    sky130_fd_sc_hd__buf_2
xfsel0 fs0_src 0 0 vbench vbench fsel0 sky130_fd_sc_hd__buf_1
xfsel1 high    0 0 vbench vbench fsel1 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Analog path and load
* ------------------------------------------------------------------------------
xarray vdd 0 pd refh refl dac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10
+ seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21
+ seln22 seln23 seln24 seln25 seln26 seln27 seln28 seln29 seln30 seln31 seln32
+ riesine_array
xbias   vdd 0 pd ibias ib_ota1 ib_ota2 ib_buf riesine_bias
xsetting vdd 0 pd fsel0 fsel1 held0 held1 riesine_setting
xbiquad vdd 0 pd held0 held1 ib_ota1 ib_ota2 dac filtered ready riesine_biquad
xbuffer vdd 0 pd filtered sine sine ib_buf ready riesine_buffer
rload sine mid 20k
cload sine mid 100p

* KLU solves this deck's matrices two to three times faster than Sparse 1.3
* and reads the same figures (design notes 73); the deck runs no .noise,
* which KLU breaks.
.option klu

.control
set num_threads=1
save v(vdd) v(pd) v(sine) v(held0) v(held1)
tran 10n $&t_stop 0 50n

* setting held by the latches
let last = length(time) - 1
let held_fsel = 2 * (v(held1)[last] gt supply / 2) + (v(held0)[last] gt supply / 2)
echo "held_fsel = $&held_fsel"

* sine against the period before, on a 10 ns grid
linearize v(sine)
set wr_singlescale
set wr_vecnames
wrdata fsel_change_wave.txt v(sine)
let shift = floor(t_period / 10n + 0.5)
let count = length(time)
let later = v(sine)[shift, count - 1]
let earlier = v(sine)[0, count - 1 - shift]
let when = time[shift, count - 1]
let change = (later - earlier) * (when ge t_change)
let dmax = vecmax(change)
let dmin = vecmin(change)
if abs(dmax) > abs(dmin)
  let fsel_change_mv = 1e3 * dmax
else
  let fsel_change_mv = 1e3 * dmin
end
echo "fsel_change_mv = $&fsel_change_mv"
.endc

.end
