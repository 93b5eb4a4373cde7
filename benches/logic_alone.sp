riesine logic alone on its switched rail
* ==============================================================================
* logic_alone.sp  Logic on the switched rail against the RTL
* ==============================================================================

.include ../spice/riesine_array.spice
.include ../build/logic/riesine_logic.spice
.include bench_clock.spice

* ------------------------------------------------------------------------------
* Sequence
* ------------------------------------------------------------------------------
* The logic rail starts dead and pd is released after 2 us. The run then goes
* on for t_run, which each corner of the configuration sets (92 us for the
* qualification, longer than the logic runs in the top bench, and 20 us at
* the crossings), with dense time points after every rising clock edge.
.param t_pd    = 2u
.param t_stop  = {t_pd + t_run}
.param t_edge  = 1n
.csparam t_stop = {t_stop}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdd    vdd      0 {vdd}
vbench vbench   0 {vdd}
vrefh  refh_src 0 1.0
vrefl  refl_src 0 0.8
rrefh  refh_src refh 100
rrefl  refl_src refl 100

* ------------------------------------------------------------------------------
* Clock and digital inputs through kit cells
* ------------------------------------------------------------------------------
xclksrc clk_src bench_clock vhigh={vdd} t_on={t_pd} ticks={floor(t_run / 200n)}
vpd     pd_src 0 pwl(0 {vdd} {t_pd} {vdd} {t_pd + t_edge} 0)
vlow    low    0 0
xclkbuf clk_src 0 0 vbench vbench clk  sky130_fd_sc_hd__clkbuf_4
xpdbuf  pd_src  0 0 vbench vbench pd   sky130_fd_sc_hd__buf_2
xdiv0   low     0 0 vbench vbench div0 sky130_fd_sc_hd__buf_1
xdiv1   low     0 0 vbench vbench div1 sky130_fd_sc_hd__buf_1
xdiv2   low     0 0 vbench vbench div2 sky130_fd_sc_hd__buf_1
xdiv3   low     0 0 vbench vbench div3 sky130_fd_sc_hd__buf_1

* ------------------------------------------------------------------------------
* Header, decoupling and release synchroniser
* ------------------------------------------------------------------------------
* Copies of the devices inside riesine.spice, which holds them in the top
* subcircuit. Keep the two in step.
xheader vddl pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdecap0 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap1 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vddl 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

xpdinv  pd    0 0 vdd vdd pd_n sky130_fd_sc_hd__inv_1
xsync0  clk 0     pd_n 0 0 vdd vdd hold0 sky130_fd_sc_hd__dfstp_1
xsync1  clk hold0 pd_n 0 0 vdd vdd hold1 sky130_fd_sc_hd__dfstp_1
xsync2  clk hold1 pd_n 0 0 vdd vdd hold  sky130_fd_sc_hd__dfstp_1
xclamp  hold slope 0 0 vdd vdd cosine sky130_fd_sc_hd__and2b_1

* ------------------------------------------------------------------------------
* Logic and select-line loads
* ------------------------------------------------------------------------------
xlogic vddl 0 clk hold div0 div1 div2 div3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10
+ seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21
+ seln22 seln23 seln24 seln25 seln26 seln27 seln28 seln29 seln30 seln31 seln32
+ slope riesine_logic

xarray vdd 0 pd refh refl dac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10
+ seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21
+ seln22 seln23 seln24 seln25 seln26 seln27 seln28 seln29 seln30 seln31 seln32
+ riesine_array

cw_sel0   sel0   0 8f
cw_sel1   sel1   0 8f
cw_sel2   sel2   0 8f
cw_sel3   sel3   0 8f
cw_sel4   sel4   0 8f
cw_sel5   sel5   0 8f
cw_sel6   sel6   0 8f
cw_sel7   sel7   0 8f
cw_sel8   sel8   0 8f
cw_sel9   sel9   0 8f
cw_sel10  sel10  0 8f
cw_sel11  sel11  0 8f
cw_sel12  sel12  0 8f
cw_sel13  sel13  0 8f
cw_sel14  sel14  0 8f
cw_sel15  sel15  0 8f
cw_sel16  sel16  0 8f
cw_sel17  sel17  0 8f
cw_sel18  sel18  0 8f
cw_sel19  sel19  0 8f
cw_sel20  sel20  0 8f
cw_sel21  sel21  0 8f
cw_sel22  sel22  0 8f
cw_sel23  sel23  0 8f
cw_sel24  sel24  0 8f
cw_sel25  sel25  0 8f
cw_sel26  sel26  0 8f
cw_sel27  sel27  0 8f
cw_sel28  sel28  0 8f
cw_sel29  sel29  0 8f
cw_sel30  sel30  0 8f
cw_sel31  sel31  0 8f
cw_sel32  sel32  0 8f
cw_seln0  seln0  0 8f
cw_seln1  seln1  0 8f
cw_seln2  seln2  0 8f
cw_seln3  seln3  0 8f
cw_seln4  seln4  0 8f
cw_seln5  seln5  0 8f
cw_seln6  seln6  0 8f
cw_seln7  seln7  0 8f
cw_seln8  seln8  0 8f
cw_seln9  seln9  0 8f
cw_seln10 seln10 0 8f
cw_seln11 seln11 0 8f
cw_seln12 seln12 0 8f
cw_seln13 seln13 0 8f
cw_seln14 seln14 0 8f
cw_seln15 seln15 0 8f
cw_seln16 seln16 0 8f
cw_seln17 seln17 0 8f
cw_seln18 seln18 0 8f
cw_seln19 seln19 0 8f
cw_seln20 seln20 0 8f
cw_seln21 seln21 0 8f
cw_seln22 seln22 0 8f
cw_seln23 seln23 0 8f
cw_seln24 seln24 0 8f
cw_seln25 seln25 0 8f
cw_seln26 seln26 0 8f
cw_seln27 seln27 0 8f
cw_seln28 seln28 0 8f
cw_seln29 seln29 0 8f
cw_seln30 seln30 0 8f
cw_seln31 seln31 0 8f
cw_seln32 seln32 0 8f
cw_dac    dac    0 30f
cw_cosine cosine 0 20f
cw_slope  slope  0 10f
cw_hold   hold   0 20f
cw_clk    clk    0 40f
cw_pd     pd     0 60f

.ic v(vddl)=0
.option klu

.control
set num_threads=1
save v(vdd) v(clk) v(hold) v(vddl) v(slope) v(sel0) v(sel1) v(sel2)
+ v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10)
+ v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18)
+ v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(sel26)
+ v(sel27) v(sel28) v(sel29) v(sel30) v(sel31) v(sel32)
+ v(xlogic.count_0) v(xlogic.count_1) v(xlogic.count_2) v(xlogic.count_3) v(xlogic.count_4)
+ v(xlogic.count_5) v(xlogic.count_6) v(xlogic.count_7) v(xlogic.count_8) v(xlogic.count_9)
+ v(xlogic.count_10) v(xlogic.count_11) v(xlogic.count_12) v(xlogic.count_13)
tran 10n $&t_stop 0 100n
rusage time accept

* waveforms for the post script, on the simulator's own time points
set numdgt=9
set wr_singlescale
set wr_vecnames
wrdata logic_wave.txt v(vdd) v(clk) v(hold) v(vddl) v(slope) v(sel0) v(sel1) v(sel2)
+ v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(sel8) v(sel9) v(sel10)
+ v(sel11) v(sel12) v(sel13) v(sel14) v(sel15) v(sel16) v(sel17) v(sel18)
+ v(sel19) v(sel20) v(sel21) v(sel22) v(sel23) v(sel24) v(sel25) v(sel26)
+ v(sel27) v(sel28) v(sel29) v(sel30) v(sel31) v(sel32)
+ v(xlogic.count_0) v(xlogic.count_1) v(xlogic.count_2) v(xlogic.count_3) v(xlogic.count_4)
+ v(xlogic.count_5) v(xlogic.count_6) v(xlogic.count_7) v(xlogic.count_8) v(xlogic.count_9)
+ v(xlogic.count_10) v(xlogic.count_11) v(xlogic.count_12) v(xlogic.count_13)
.endc
.end
