riesine top bench
* ==============================================================================
* top.sp  Whole macro at 39.06 kHz, wake-up and power-down
* ==============================================================================

.include ../spice/riesine.spice
.include ../spice/riesine_setting.spice
.include ../spice/riesine_biquad.spice
.include ../spice/riesine_ota.spice
.include ../spice/riesine_array.spice
.include ../spice/riesine_bias.spice
.include ../spice/riesine_buffer.spice
.include ../build/logic/riesine_logic.spice
.include bench_clock.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Every corner starts in power-down from a dead logic rail. The first output
* period ends 39.0 us after release, and the settled period runs between the
* next two downward midline crossings (about 27 and 53 us after release), so
* operation stops 56 us after release. The power-down current is a row at the
* fast corner alone (identified here by its 1.98 V supply), so only that run
* holds pd for 8 us before release and enters power-down again from
* operation for 12 us. The row reads the supply over the last 2 us of each;
* a window 4 us earlier is printed beside it to show the current settled.
* Each microsecond of power-down with the clock running costs about 25 CPU
* seconds, so the phases are no longer than that shows (design notes 73).
.param fast_run  = {vdd > 1.9 ? 1 : 0}
.param t_pd      = {fast_run ? 8u : 2u}
.param t_active  = 56u
.param t_reentry = {t_pd + t_active}
.param t_stop    = {fast_run ? t_reentry + 12u : t_reentry}
.param t_edge    = 1n
.csparam supply   = {vdd}
.csparam fast_run = {fast_run}
.csparam t_pd     = {t_pd}
.csparam t_reentry = {t_reentry}
.csparam t_stop   = {t_stop}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd    vdd    0 {vdd}
vbench vbench 0 {vdd}
vrefh  refh_src 0 1.0
vrefl  refl_src 0 0.8
rrefh  refh_src refh 100
rrefl  refl_src refl 100
iibias vbench ibias dc 1u
ribias vbench ibias 100meg
vmid   mid 0 0.9

* ------------------------------------------------------------------------------
* Clock and digital inputs through kit cells
* ------------------------------------------------------------------------------
* Dense time points only while the logic runs, from release to re-entry
xclksrc clk_src bench_clock vhigh={vdd} t_on={t_pd} ticks={floor(t_active / 200n)}
vpd   pd_src  0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0 {t_reentry} 0 {t_reentry + t_edge} {vdd})
vlow  low  0 0
vhigh high 0 {vdd}
xclkbuf clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4
xpdbuf  pd_src  0 0 vbench vbench pd  sky130_fd_sc_hd__buf_2
xdiv0   low  0 0 vbench vbench div0  sky130_fd_sc_hd__buf_1
xdiv1   low  0 0 vbench vbench div1  sky130_fd_sc_hd__buf_1
xdiv2   low  0 0 vbench vbench div2  sky130_fd_sc_hd__buf_1
xdiv3   low  0 0 vbench vbench div3  sky130_fd_sc_hd__buf_1
xfsel0  high 0 0 vbench vbench fsel0 sky130_fd_sc_hd__buf_1
xfsel1  high 0 0 vbench vbench fsel1 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------
xdut vdd 0 clk pd div0 div1 div2 div3 fsel0 fsel1 refh refl ibias sine cosine riesine
rload sine mid 20k
cload sine mid 100p
xcosload cosine 0 0 vbench vbench cosine_b sky130_fd_sc_hd__inv_1

.ic v(xdut.vddl)=0
.option klu

.control
set num_threads=1
save v(vdd) v(pd) v(clk) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl) v(xdut.hold)
+ v(xdut.slope) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4)
+ v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.sel8) v(xdut.sel9) v(xdut.sel10)
+ v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15) v(xdut.sel16)
+ v(xdut.sel17) v(xdut.sel18) v(xdut.sel19) v(xdut.sel20) v(xdut.sel21) v(xdut.sel22)
+ v(xdut.sel23) v(xdut.sel24) v(xdut.sel25) v(xdut.sel26) v(xdut.sel27) v(xdut.sel28)
+ v(xdut.sel29) v(xdut.sel30) v(xdut.sel31) v(xdut.sel32) i(vdd)
tran 10n $&t_stop 0 100n
rusage time totiter accept

* supply figures
let t_first   = t_pd + 27u
let t_second  = t_pd + 52.6u
meas tran iactive avg i(vdd) from=$&t_first to=$&t_second
let power_uw = -1e6 * iactive * supply
echo "power_uw = $&power_uw"
if fast_run > 0
  let t_from = t_pd - 2u
  meas tran ipd_first avg i(vdd) from=$&t_from to=$&t_pd
  let t_from = t_stop - 2u
  meas tran ipd_reentry avg i(vdd) from=$&t_from to=$&t_stop
  let t_from = t_pd - 6u
  let t_to   = t_pd - 4u
  meas tran ipd_first_early avg i(vdd) from=$&t_from to=$&t_to
  let t_from = t_stop - 6u
  let t_to   = t_stop - 4u
  meas tran ipd_reentry_early avg i(vdd) from=$&t_from to=$&t_to
  let ipd_first_ua   = -1e6 * ipd_first
  let ipd_reentry_ua = -1e6 * ipd_reentry
  let ipd_first_early_ua   = -1e6 * ipd_first_early
  let ipd_reentry_early_ua = -1e6 * ipd_reentry_early
  echo "ipd_first_ua = $&ipd_first_ua"
  echo "ipd_reentry_ua = $&ipd_reentry_ua"
  echo "ipd_first_early_ua = $&ipd_first_early_ua"
  echo "ipd_reentry_early_ua = $&ipd_reentry_early_ua"
  echo "$&ipd_first_ua $&ipd_reentry_ua" > top_supply.txt
end

* waveforms for the post script
linearize v(vdd) v(pd) v(clk) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl)
+ v(xdut.hold) v(xdut.slope) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
+ v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.sel8) v(xdut.sel9)
+ v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
+ v(xdut.sel16) v(xdut.sel17) v(xdut.sel18) v(xdut.sel19) v(xdut.sel20) v(xdut.sel21)
+ v(xdut.sel22) v(xdut.sel23) v(xdut.sel24) v(xdut.sel25) v(xdut.sel26) v(xdut.sel27)
+ v(xdut.sel28) v(xdut.sel29) v(xdut.sel30) v(xdut.sel31) v(xdut.sel32) vdd#branch
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt v(vdd) v(pd) v(clk) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl)
+ v(xdut.hold) v(xdut.slope) v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3)
+ v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7) v(xdut.sel8) v(xdut.sel9)
+ v(xdut.sel10) v(xdut.sel11) v(xdut.sel12) v(xdut.sel13) v(xdut.sel14) v(xdut.sel15)
+ v(xdut.sel16) v(xdut.sel17) v(xdut.sel18) v(xdut.sel19) v(xdut.sel20) v(xdut.sel21)
+ v(xdut.sel22) v(xdut.sel23) v(xdut.sel24) v(xdut.sel25) v(xdut.sel26) v(xdut.sel27)
+ v(xdut.sel28) v(xdut.sel29) v(xdut.sel30) v(xdut.sel31) v(xdut.sel32) vdd#branch
.endc
.end
