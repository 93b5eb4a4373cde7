* ==============================================================================
* riesine_biquad.spice  Two-OTA gm-C Butterworth lowpass with switched banks
* ==============================================================================

.subckt riesine_biquad vdd vss pd fsel0 fsel1 ib1 ib2 in out ready

* ------------------------------------------------------------------------------
* Setting decode
* ------------------------------------------------------------------------------
* Long channels keep the decode leakage low in power-down at 125 C.
xpdbp  pdb   pd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpdbn  pdb   pd    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xf1bp  f1b   fsel1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xf1bn  f1b   fsel1 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xf0bp  f0b   fsel0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xf0bn  f0b   fsel0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* 889 nS for fsel 2, fast path for fsel 3 (with s89)
xa1p   s889b fsel1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xa2p   s889b pdb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xa1n   s889b fsel1 a1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xa2n   a1    pdb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xa3p   s889  s889b vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xa3n   s889  s889b vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* 89 nS for fsel 1, fast path for fsel 3 (with s889)
xb2p   s89b  fsel0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xb3p   s89b  pdb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xb2n   s89b  fsel0 b2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xb3n   b2    pdb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xb4p   s89   s89b  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xb4n   s89   s89b  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* 8.9 nS for fsel 0
xc1p   s8b   f1b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xc2p   s8b   f0b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xc3p   s8b   pdb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xc1n   s8b   f1b   k1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xc2n   k1    f0b   k2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xc3n   k2    pdb   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xc4p   s8    s8b   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xc4n   s8    s8b   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Large banks for fsel 0 to 2
xd1p   big   fsel1 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xd2p   big   fsel0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xd1n   big   fsel1 m1    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xd2n   m1    fsel0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Middle banks for fsel 1 and 2
xe1p   midb  fsel1 e1    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xe2p   e1    fsel0 vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xe3p   midb  big   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xe1n   midb  big   e2    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xe2n   e2    fsel1 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xe3n   e2    fsel0 vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42
xe4p   mid   midb  vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xe4n   mid   midb  vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Transconductors
* ------------------------------------------------------------------------------
xota1  vdd vss pd pdb ib1 in out c1  s889 s889b s89 s89b s8 s8b ready1 riesine_ota
xota2  vdd vss pd pdb ib2 c1 out out s889 s889b s89 s89b s8 s8b ready  riesine_ota

* ------------------------------------------------------------------------------
* Capacitor banks
* ------------------------------------------------------------------------------
* Top plates (c0) stay on the signal nodes and every switch sits at the bottom
* plate, so no switch drain loads c1. Every c1 bank is two copies of its c2
* plate. fsel 3 runs on the fixed plates alone.
xc1f0  c1  d1a  sky130_fd_pr__cap_mim_m3_1 w=37.5  l=37.5   $ 2 x 2.835 pF, fsel 3
xc1f1  c1  d1b  sky130_fd_pr__cap_mim_m3_1 w=37.5  l=37.5
xc1b0  c1  bc1  sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35  $ 2 x 1.625 pF, fsel 0 to 2
xc1b1  c1  bc1  sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35
xc1m0  c1  bm1  sky130_fd_pr__cap_mim_m3_1 w=26.68 l=26.68  $ 2 x 1.44 pF, fsel 1 and 2
xc1m1  c1  bm1  sky130_fd_pr__cap_mim_m3_1 w=26.68 l=26.68
xc1t0  c1  bt1  sky130_fd_pr__cap_mim_m3_1 w=19.72 l=19.72  $ 2 x 0.79 pF, fsel 0 and 2
xc1t1  c1  bt1  sky130_fd_pr__cap_mim_m3_1 w=19.72 l=19.72
xc2f   out d2   sky130_fd_pr__cap_mim_m3_1 w=35.9  l=35.9   $ 2.835 pF less the out parasitics, less 5 % for fsel 3 peaking under 1 dB at ss with passives low
xc2b   out bc2  sky130_fd_pr__cap_mim_m3_1 w=28.35 l=28.35  $ 1.625 pF, half of xc1b0 and xc1b1
xc2m   out bm2  sky130_fd_pr__cap_mim_m3_1 w=26.68 l=26.68  $ 1.44 pF, half of xc1m0 and xc1m1
xc2t   out bt2  sky130_fd_pr__cap_mim_m3_1 w=19.72 l=19.72  $ 0.79 pF, half of xc1t0 and xc1t1

* Each fixed plate returns through its own resistor. Its lead near 200 kHz
* cancels part of the OTA excess phase and keeps the fsel 3 peaking near
* 0.5 dB at ff. Below 20 kHz it has no effect.
xrd1a  d1a vss  vss  sky130_fd_pr__res_high_po w=1 l=140  $ about 45 kOhm
xrd1b  d1b vss  vss  sky130_fd_pr__res_high_po w=1 l=140
xrd2   d2  vss  vss  sky130_fd_pr__res_high_po w=1 l=140

* Bank switches are long so that each leaks under 0.1 nA off at ff and 125 C.
* The small banks follow fsel0 low (fsel 0 and 2), so at fsel 0 only one bank
* per node floats. A floating plate leaks to vss at 125 C and, with two per
* node, took the 200 Hz setting 6 % lower at ff.
xsw1   bc1 big  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2   bc2 big  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw3   bm1 mid  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw4   bm2 mid  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw5   bt1 f0b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw6   bt2 f0b  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends riesine_biquad
