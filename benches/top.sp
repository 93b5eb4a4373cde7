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
* Start in power-down from a dead logic rail and release at once. The first
* period ends about 39 us after release and two more give the settled figures.
* Power-down is then entered again from full operation, with every gate
* charged, and the current is read 30 us on. A reading after the first entry
* is not taken, because 30 us more of the logic costs about 18 CPU-minutes.
.param t_release = 2u
.param t_reenter = 96u
.param t_stop    = 128u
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

* The kit cells' transistors carry no junction areas, so internal latch
* nodes of the flip-flops hold almost no charge, and with long time steps
* Newton settles some latches into the wrong state (the divider lost counts
* and the ring stalled, with any solver). cshunt puts 1 fF from every node to
* ground as a stand-in for the missing junction and wiring capacitance, and
* trtol is tightened from 7 to 3. KLU then runs the logic alone at about
* 15 to 19 CPU-seconds per simulated microsecond.
.option klu cshunt=1e-15 trtol=3

.control
set num_threads=1
save v(vdd) v(pd) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl) i(vdd)
tran 10n 128u 0 100n

* supply figures
meas tran ipd_reentry_ua avg i(vdd) from=126u to=128u
meas tran iactive avg i(vdd) from=40.8u to=92u
let ipd_reentry_ua = -1e6 * ipd_reentry_ua
let power_uw = -1e6 * iactive * supply
echo "ipd_reentry_ua = $&ipd_reentry_ua"
echo "$&ipd_reentry_ua" > top_supply.txt
echo "power_uw = $&power_uw"

* waveforms for the post script
linearize v(vdd) v(pd) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl) vdd#branch
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt v(vdd) v(pd) v(sine) v(cosine) v(xdut.dac) v(xdut.vddl) vdd#branch
.endc
.end
