* ==============================================================================
* riesine_buffer.spice  Two-stage Miller follower for the electrode load
* ==============================================================================

.subckt riesine_buffer vdd vss pd inp inn out ib ready

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
xpdp    pdb    pd     vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.5  ad=0.16  as=0.16  pd=1.68   ps=1.68   $ hvt, low leakage while pdb is low; not 0.42 wide, whose ss model bin is invalid and leaks 0.66 uA at 125 C
xpdn    pdb    pd     vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42   $ drives only switch gates

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xref    ib     ib     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ lvt keeps ib high for the bias sink
xcopy   nbias  ib     vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=4    l=4    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ 2 uA copy, matches xref
xdiode  nbias  nbias  vss   vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16  as=1.16  pd=8.58   ps=8.58   $ unit of the NMOS sinks
xtail   tail   nbias  vss   vss  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58  ps=16.58  $ 4 uA, Vdsat under 0.1 V for 0.8 V inputs

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xinp    first  inp    tail  vss  sky130_fd_pr__nfet_01v8     w=60   l=2    ad=17.4  as=17.4  pd=120.6  ps=120.6  $ plain nfet, 120 um2: 0.43 mV pair sigma against 1.4 mV for 20/1.5 lvt
xinn    mirror inn    tail  vss  sky130_fd_pr__nfet_01v8     w=60   l=2    ad=17.4  as=17.4  pd=120.6  ps=120.6  $ matches xinp
xloadd  mirror mirror vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=60   l=5    ad=17.4  as=17.4  pd=120.6  ps=120.6  $ 300 um2 for matching, density near xout
xloado  first  mirror vdd   vdd  sky130_fd_pr__pfet_01v8_lvt w=60   l=5    ad=17.4  as=17.4  pd=120.6  ps=120.6  $ matches xloadd

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
* The hvt switch blocks the leakage of the lvt output device in power-down
* (about 2 uA alone at ff, 1.98 V, 125 C).
xswitch rail   runb   vdd   vdd  sky130_fd_pr__pfet_01v8_hvt w=20   l=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ under 20 mV drop at 60 uA, slow corner
xout    out    first  rail  vdd  sky130_fd_pr__pfet_01v8_lvt w=160  l=0.7  ad=46.4  as=46.4  pd=320.58 ps=320.58 $ gm 0.6 to 0.9 mS, Vsg tracks the mirror
xsink   out    nbias  sks   vss  sky130_fd_pr__nfet_01v8     w=88   l=1    ad=25.52 as=25.52 pd=176.58 ps=176.58 $ 22 units, 48 uA class A
xsinksw sks    run    vss   vss  sky130_fd_pr__nfet_01v8     w=20   l=0.15 ad=5.8   as=5.8   pd=40.58  ps=40.58  $ about 1 mV drop at 48 uA

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* Rz is far above 1/gm of the output stage, which moves its zero into the left
* half plane near the load pole. With Rz near 1/gm the fast corner falls to
* about 31 degrees of phase margin.
xzero   first  comp   vss        sky130_fd_pr__res_high_po   w=1    l=100  $ about 32 kOhm
xcc1    comp   out               sky130_fd_pr__cap_mim_m3_1  w=24   l=26   $ three plates, 3.8 pF for 1.1 MHz at fast
xcc2    comp   out               sky130_fd_pr__cap_mim_m3_1  w=24   l=26
xcc3    comp   out               sky130_fd_pr__cap_mim_m3_1  w=24   l=26

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
xoffib  ib     pdb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds gates only
xoffmr  mirror pdb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds gates only
xofffs  first  pdb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds gates only
xoffnb  nbias  pd     vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ holds gates only

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* Until run, about 3 us after the filter's start hold opens (ready), the
* output stage is off and first is tied to mirror, so at run both output
* devices and the loop start on one edge with first at its working level.
* Started with the bias, the sink came on while first was still slewing down
* from vdd and pulled the output 100 to 150 mV low. Started before ready, the
* output followed the filter while dac and the banks were still charging from
* refl, 14 to 26 mV low. Until run the electrode rests on its own 0.9 V bias.
xlatep  late   pdb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42   $ precharge in power-down, minimum
xlaten  late   nbias  lates vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.12  as=0.12  pd=1.42   ps=1.42   $ about 0.1 uA from the bias
xlatew  lates  ready  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42   $ switch only
xlatec  late   vss               sky130_fd_pr__cap_mim_m3_1  w=10   l=10   $ about 0.2 pF
xrun1p  late1  late   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42   $ logic, minimum
xrun1n  late1  late   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12  as=0.12  pd=1.42   ps=1.42
xrun2p  runb   late1  vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42
xrun2n  runb   late1  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12  as=0.12  pd=1.42   ps=1.42
xrun3p  run    runb   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58   $ drives the output switches
xrun3n  run    runb   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58   ps=2.58
xtie    first  run    mirror vdd sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58   ps=4.58   $ lvt to pass 1 V at ss and -40 C

.ends riesine_buffer
