riesine analog path bench with the RTL's tap sequence
* ==============================================================================
* analog_path.sp  Analog path at 39.06 kHz driven by the RTL's selects
* ==============================================================================

.include ../spice/riesine_array.spice
.include ../spice/riesine_biquad.spice
.include ../spice/riesine_ota.spice
.include ../spice/riesine_bias.spice
.include ../spice/riesine_buffer.spice
.include select_sequence.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Power-down as in top.sp, 32 us at the fast corner (told by its 1.98 V supply)
* and 2 us elsewhere. Operation runs 136 us after release, three whole periods
* past the top bench's settled period (about 27 to 53 us after release), and
* stays inside the 140 us that select_sequence.spice covers.
.param fast_run = {vdd > 1.9 ? 1 : 0}
.param t_pd     = {fast_run ? 32u : 2u}
.param t_active = 136u
.param t_stop   = {t_pd + t_active}
.param t_edge   = 1n
.csparam t_stop = {t_stop}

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
vpd    pd_src 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vhigh  high   0 {vdd}
xpdbuf pd_src 0 0 vbench vbench pd    sky130_fd_sc_hd__buf_2
xfsel0 high   0 0 vbench vbench fsel0 sky130_fd_sc_hd__buf_1
xfsel1 high   0 0 vbench vbench fsel1 sky130_fd_sc_hd__buf_1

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
* and reads the same figures (design notes 73); the deck runs no .noise,
* which KLU breaks.
.option klu

.control
set num_threads=1
save v(vdd) v(pd) v(dac) v(sine)
tran 10n $&t_stop 0 50n
rusage time totiter accept

* The post script takes the midline as the mean of the samples, so the
* waveforms go out on the 10 ns grid of top.sp to match its reading.
linearize v(vdd) v(pd) v(dac) v(sine)
set wr_singlescale
set wr_vecnames
wrdata analog_path_wave.txt v(vdd) v(pd) v(dac) v(sine)
.endc

.end
