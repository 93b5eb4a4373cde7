* ==============================================================================
* riesine.spice  Riesine sine generator top level
* ==============================================================================

.subckt riesine vdd vss clk pd div0 div1 div2 div3 fsel0 fsel1
+ refh refl ibias sine cosine

* ------------------------------------------------------------------------------
* Logic rail header and decoupling
* ------------------------------------------------------------------------------
* 5 um of hvt keeps the header leakage near 0.2 uA at ff and 125 C. It is
* about 1 kOhm, so the decoupling below carries the clock-edge charge.
xheader vddl pd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdecap0 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ five of 1.82 pF, at least 8 pF in all
xdecap1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap3 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecap4 vddl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ------------------------------------------------------------------------------
* Release synchroniser and cosine clamp, always on
* ------------------------------------------------------------------------------
* Set while pd is high, the chain holds the logic in reset and the cosine low
* for three clocks after release, long after the switched rail has risen.
xpdinv  pd vss vss vdd vdd pd_n sky130_fd_sc_hd__inv_1
xsync0  clk vss  pd_n vss vss vdd vdd hold0 sky130_fd_sc_hd__dfstp_1
xsync1  clk hold0 pd_n vss vss vdd vdd hold1 sky130_fd_sc_hd__dfstp_1
xsync2  clk hold1 pd_n vss vss vdd vdd hold sky130_fd_sc_hd__dfstp_1
xclamp  hold slope vss vss vdd vdd cosine sky130_fd_sc_hd__and2b_1

* ------------------------------------------------------------------------------
* Divider and token ring on the switched rail
* ------------------------------------------------------------------------------
xlogic vddl vss clk hold div0 div1 div2 div3
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10
+ seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21
+ seln22 seln23 seln24 seln25 seln26 seln27 seln28 seln29 seln30 seln31 seln32
+ slope riesine_logic

* ------------------------------------------------------------------------------
* String and tap switches
* ------------------------------------------------------------------------------
xarray vdd vss pd refh refl dac
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10
+ sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21
+ sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ seln0 seln1 seln2 seln3 seln4 seln5 seln6 seln7 seln8 seln9 seln10
+ seln11 seln12 seln13 seln14 seln15 seln16 seln17 seln18 seln19 seln20 seln21
+ seln22 seln23 seln24 seln25 seln26 seln27 seln28 seln29 seln30 seln31 seln32
+ riesine_array

* ------------------------------------------------------------------------------
* Cutoff setting, bias, filter and buffer
* ------------------------------------------------------------------------------
xbias   vdd vss pd ibias ib_ota1 ib_ota2 ib_buf riesine_bias
xsetting vdd vss pd fsel0 fsel1 held0 held1 riesine_setting
xbiquad vdd vss pd held0 held1 ib_ota1 ib_ota2 dac filtered ready riesine_biquad
xbuffer vdd vss pd filtered sine sine ib_buf ready riesine_buffer

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
* Estimates from the floorplan, removed as each leaf is drawn. The array is
* drawn, so its select lines, dac and refh carry the extracted wiring instead.
cw_filtered filtered vss 20f
cw_sine     sine     vss 60f
cw_cosine   cosine   vss 20f
cw_slope    slope    vss 10f
cw_hold     hold     vss 20f
cw_clk      clk      vss 40f
cw_ibias    ibias    vss 30f
cw_ib_ota1  ib_ota1  vss 30f
cw_ib_ota2  ib_ota2  vss 30f
cw_ib_buf   ib_buf   vss 30f
cw_pd       pd       vss 60f

.ends riesine
