riesine wake bench of the analog path
* ==============================================================================
* wake.sp  Analog path from power-down to a settled output
* ==============================================================================
* Prints the largest excursion of sine after release from the held tap's
* level, dac at the end of the run (wake_excursion_mv, signed), the time from
* release after which sine stays within 1 mV of its value at the end of the
* run (wake_settle_us), the drift of sine over the last fifth of the run
* (end_drift_mv), the time from release to the opening of the later start
* hold (hold_release_us), the supply current of the analog path over the
* last 2 us of power-down (pd_current_na) and the offset of sine from dac at
* the end (end_offset_mv). Tap 16 is held, and the cutoff setting comes from
* the parameter fsel.

.include ../spice/riesine_array.spice
.include ../spice/riesine_biquad.spice
.include ../spice/riesine_ota.spice
.include ../spice/riesine_bias.spice
.include ../spice/riesine_buffer.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The run starts from the power-down operating point, holds pd for 30 us and
* then runs six or more periods of the setting's own cutoff, except fsel 0,
* whose run is cut to 6 ms (1.2 periods) for its CPU time.
.param setting  = {fsel}
.param t_pd     = 30u
.param t_active = {setting > 2.5 ? 40u : setting > 1.5 ? 300u : setting > 0.5 ? 3m : 6m}
.param t_stop   = {t_pd + t_active}
.param t_max    = {t_active / 2000}
.param t_edge   = 1n
.param fsel0_v  = {setting - 2 * floor(setting / 2) > 0.5 ? vdd : 0}
.param fsel1_v  = {setting > 1.5 ? vdd : 0}
.csparam t_pd   = {t_pd}
.csparam t_stop = {t_stop}
.csparam t_max  = {t_max}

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
* Power-down, cutoff select and tap selects through kit cells
* ------------------------------------------------------------------------------
* The corners before release keep time points in the window that the
* power-down current is read over.
vpd    pd_src 0 pwl(0 {vdd} {t_pd - 2u} {vdd} {t_pd - 1u} {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vlow   low    0 0
vhigh  high   0 {vdd}
vfs0   fs0    0 {fsel0_v}
vfs1   fs1    0 {fsel1_v}
xpdbuf pd_src 0 0 vbench vbench pd    sky130_fd_sc_hd__buf_2
xfsel0 fs0    0 0 vbench vbench fsel0 sky130_fd_sc_hd__buf_1
xfsel1 fs1    0 0 vbench vbench fsel1 sky130_fd_sc_hd__buf_1

* tap 16 (the midpoint) selected, every other tap open
xsel0  low  0 0 vbench vbench sel0   sky130_fd_sc_hd__buf_1
xseln0  high 0 0 vbench vbench seln0  sky130_fd_sc_hd__buf_1
xsel1  low  0 0 vbench vbench sel1   sky130_fd_sc_hd__buf_1
xseln1  high 0 0 vbench vbench seln1  sky130_fd_sc_hd__buf_1
xsel2  low  0 0 vbench vbench sel2   sky130_fd_sc_hd__buf_1
xseln2  high 0 0 vbench vbench seln2  sky130_fd_sc_hd__buf_1
xsel3  low  0 0 vbench vbench sel3   sky130_fd_sc_hd__buf_1
xseln3  high 0 0 vbench vbench seln3  sky130_fd_sc_hd__buf_1
xsel4  low  0 0 vbench vbench sel4   sky130_fd_sc_hd__buf_1
xseln4  high 0 0 vbench vbench seln4  sky130_fd_sc_hd__buf_1
xsel5  low  0 0 vbench vbench sel5   sky130_fd_sc_hd__buf_1
xseln5  high 0 0 vbench vbench seln5  sky130_fd_sc_hd__buf_1
xsel6  low  0 0 vbench vbench sel6   sky130_fd_sc_hd__buf_1
xseln6  high 0 0 vbench vbench seln6  sky130_fd_sc_hd__buf_1
xsel7  low  0 0 vbench vbench sel7   sky130_fd_sc_hd__buf_1
xseln7  high 0 0 vbench vbench seln7  sky130_fd_sc_hd__buf_1
xsel8  low  0 0 vbench vbench sel8   sky130_fd_sc_hd__buf_1
xseln8  high 0 0 vbench vbench seln8  sky130_fd_sc_hd__buf_1
xsel9  low  0 0 vbench vbench sel9   sky130_fd_sc_hd__buf_1
xseln9  high 0 0 vbench vbench seln9  sky130_fd_sc_hd__buf_1
xsel10 low  0 0 vbench vbench sel10  sky130_fd_sc_hd__buf_1
xseln10 high 0 0 vbench vbench seln10 sky130_fd_sc_hd__buf_1
xsel11 low  0 0 vbench vbench sel11  sky130_fd_sc_hd__buf_1
xseln11 high 0 0 vbench vbench seln11 sky130_fd_sc_hd__buf_1
xsel12 low  0 0 vbench vbench sel12  sky130_fd_sc_hd__buf_1
xseln12 high 0 0 vbench vbench seln12 sky130_fd_sc_hd__buf_1
xsel13 low  0 0 vbench vbench sel13  sky130_fd_sc_hd__buf_1
xseln13 high 0 0 vbench vbench seln13 sky130_fd_sc_hd__buf_1
xsel14 low  0 0 vbench vbench sel14  sky130_fd_sc_hd__buf_1
xseln14 high 0 0 vbench vbench seln14 sky130_fd_sc_hd__buf_1
xsel15 low  0 0 vbench vbench sel15  sky130_fd_sc_hd__buf_1
xseln15 high 0 0 vbench vbench seln15 sky130_fd_sc_hd__buf_1
xsel16 high 0 0 vbench vbench sel16  sky130_fd_sc_hd__buf_1
xseln16 low  0 0 vbench vbench seln16 sky130_fd_sc_hd__buf_1
xsel17 low  0 0 vbench vbench sel17  sky130_fd_sc_hd__buf_1
xseln17 high 0 0 vbench vbench seln17 sky130_fd_sc_hd__buf_1
xsel18 low  0 0 vbench vbench sel18  sky130_fd_sc_hd__buf_1
xseln18 high 0 0 vbench vbench seln18 sky130_fd_sc_hd__buf_1
xsel19 low  0 0 vbench vbench sel19  sky130_fd_sc_hd__buf_1
xseln19 high 0 0 vbench vbench seln19 sky130_fd_sc_hd__buf_1
xsel20 low  0 0 vbench vbench sel20  sky130_fd_sc_hd__buf_1
xseln20 high 0 0 vbench vbench seln20 sky130_fd_sc_hd__buf_1
xsel21 low  0 0 vbench vbench sel21  sky130_fd_sc_hd__buf_1
xseln21 high 0 0 vbench vbench seln21 sky130_fd_sc_hd__buf_1
xsel22 low  0 0 vbench vbench sel22  sky130_fd_sc_hd__buf_1
xseln22 high 0 0 vbench vbench seln22 sky130_fd_sc_hd__buf_1
xsel23 low  0 0 vbench vbench sel23  sky130_fd_sc_hd__buf_1
xseln23 high 0 0 vbench vbench seln23 sky130_fd_sc_hd__buf_1
xsel24 low  0 0 vbench vbench sel24  sky130_fd_sc_hd__buf_1
xseln24 high 0 0 vbench vbench seln24 sky130_fd_sc_hd__buf_1
xsel25 low  0 0 vbench vbench sel25  sky130_fd_sc_hd__buf_1
xseln25 high 0 0 vbench vbench seln25 sky130_fd_sc_hd__buf_1
xsel26 low  0 0 vbench vbench sel26  sky130_fd_sc_hd__buf_1
xseln26 high 0 0 vbench vbench seln26 sky130_fd_sc_hd__buf_1
xsel27 low  0 0 vbench vbench sel27  sky130_fd_sc_hd__buf_1
xseln27 high 0 0 vbench vbench seln27 sky130_fd_sc_hd__buf_1
xsel28 low  0 0 vbench vbench sel28  sky130_fd_sc_hd__buf_1
xseln28 high 0 0 vbench vbench seln28 sky130_fd_sc_hd__buf_1
xsel29 low  0 0 vbench vbench sel29  sky130_fd_sc_hd__buf_1
xseln29 high 0 0 vbench vbench seln29 sky130_fd_sc_hd__buf_1
xsel30 low  0 0 vbench vbench sel30  sky130_fd_sc_hd__buf_1
xseln30 high 0 0 vbench vbench seln30 sky130_fd_sc_hd__buf_1
xsel31 low  0 0 vbench vbench sel31  sky130_fd_sc_hd__buf_1
xseln31 high 0 0 vbench vbench seln31 sky130_fd_sc_hd__buf_1
xsel32 low  0 0 vbench vbench sel32  sky130_fd_sc_hd__buf_1
xseln32 high 0 0 vbench vbench seln32 sky130_fd_sc_hd__buf_1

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
xbiquad vdd 0 pd fsel0 fsel1 ib_ota1 ib_ota2 dac filtered ready riesine_biquad
xbuffer vdd 0 pd filtered sine sine ib_buf ready riesine_buffer
rload sine mid 20k
cload sine mid 100p

* KLU solves this deck's matrices two to three times faster than Sparse 1.3
* (design notes 73); the deck runs no .noise, which KLU breaks. The excursion
* is read from the time points, and at the fast corner it is a short spike
* of 20 to 22 mV that the default truncation-error tolerance (trtol 7)
* stepped over at fsel 0 and 1 and read 0.5 mV low at fsel 3; trtol 1
* reads it within 0.2 mV of runs with steps of 5 ns or less (design notes 74).
.option klu trtol=1

.control
set num_threads=1
save v(sine) v(pd) v(dac) i(vdd) v(xbiquad.xota1.hold) v(xbiquad.xota2.hold)
tran 10n $&t_stop 0 $&t_max

* supply current of the analog path over the last 2 us of power-down
let t_from = t_pd - 2u
meas tran ipd avg i(vdd) from=$&t_from to=$&t_pd
let pd_current_na = -1e9 * ipd
echo "pd_current_na = $&pd_current_na"

* start hold, as the OTAs' own inverters see it
meas tran hold1 when v(xbiquad.xota1.hold)=0.6 fall=1 td=$&t_pd
meas tran hold2 when v(xbiquad.xota2.hold)=0.6 fall=1 td=$&t_pd
let hold_last = hold1
if hold2 > hold1
  let hold_last = hold2
end
let hold_release_us = 1e6 * (hold_last - t_pd)
echo "hold_release_us = $&hold_release_us"

* excursion from the held tap and settling, from the time points themselves
let last = length(time) - 1
let level = v(dac)[last]
let after = time gt t_pd
let dev = (v(sine) - level) * after
let dmax = vecmax(dev)
let dmin = vecmin(dev)
if abs(dmax) > abs(dmin)
  let wake_excursion_mv = 1e3 * dmax
else
  let wake_excursion_mv = 1e3 * dmin
end
echo "wake_excursion_mv = $&wake_excursion_mv"
let final = v(sine)[last]
let outside = (abs(v(sine) - final) gt 1m) * after
let wake_settle_us = 1e6 * vecmax(time * outside - t_pd * outside)
echo "wake_settle_us = $&wake_settle_us"

* drift over the last fifth, which bounds the error of the final value
let tail = time ge (t_stop - (t_stop - t_pd) / 5)
let tail_dev = (v(sine) - final) * tail
let end_drift_mv = 1e3 * vecmax(abs(tail_dev))
echo "end_drift_mv = $&end_drift_mv"
let end_offset_mv = 1e3 * (final - level)
echo "end_offset_mv = $&end_offset_mv"
.endc

.end
