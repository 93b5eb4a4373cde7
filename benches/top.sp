riesine top bench
* ==============================================================================
* top.sp  Whole macro at 39.06 kHz, wake-up and power-down
* ==============================================================================

.include ../spice/riesine.spice
.include ../spice/riesine_biquad.spice
.include ../spice/riesine_ota.spice
.include ../spice/riesine_array.spice
.include ../spice/riesine_bias.spice
.include ../spice/riesine_buffer.spice
.include ../build/logic/riesine_logic.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* Power-down from a dead logic rail, release, run three periods past the first
* (which ends 39 us after release), then enter power-down again from full
* operation and read the current 30 us on.
.param t_release = 32u
.param t_reenter = 126u
.param t_stop    = 160u
.param t_edge    = 1n
.csparam supply = {vdd}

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
vclk  clk_src 0 pulse(0 {vdd} 50n {t_edge} {t_edge} {100n - t_edge} 200n)
vpd   pd_src  0 pwl(0 {vdd} {t_release} {vdd} {t_release + t_edge} 0
+                   {t_reenter} 0 {t_reenter + t_edge} {vdd})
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

* Device bypass halves the CPU time per simulated microsecond. KLU would cut
* it further, but with KLU the divider's flip-flops settled into wrong states
* at clock edges (lost counts, a stalled ring) unless trtol was 1, which costs
* more than the default solver.
.option bypass=1

.control
set num_threads=1
save v(vdd) v(pd) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl) i(vdd)
tran 10n 160u 0 100n

* supply figures
meas tran ipd_start_ua avg i(vdd) from=30u to=32u
meas tran ipd_reentry_ua avg i(vdd) from=156u to=160u
meas tran iactive avg i(vdd) from=70.4u to=121.6u
let ipd_start_ua = -1e6 * ipd_start_ua
let ipd_reentry_ua = -1e6 * ipd_reentry_ua
let power_uw = -1e6 * iactive * supply
echo "ipd_start_ua = $&ipd_start_ua"
echo "ipd_reentry_ua = $&ipd_reentry_ua"
echo "$&ipd_start_ua $&ipd_reentry_ua" > top_supply.txt
echo "power_uw = $&power_uw"

* waveforms for the post script
linearize v(vdd) v(pd) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl) vdd#branch
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt v(vdd) v(pd) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl) vdd#branch
.endc
.end
