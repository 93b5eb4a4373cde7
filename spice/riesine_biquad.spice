* ==============================================================================
* riesine_biquad.spice  Two-OTA gm-C Butterworth lowpass with switched banks
* ==============================================================================

.subckt riesine_biquad vdd vss pd fsel0 fsel1 ib1 ib2 in out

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

* Fast banks for fsel 3
xg1p   fast  big   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58
xg1n   fast  big   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Transconductors
* ------------------------------------------------------------------------------
xota1  vdd vss pd pdb ib1 in out c1  s889 s889b s89 s89b s8 s8b riesine_ota
xota2  vdd vss pd pdb ib2 c1 out out s889 s889b s89 s89b s8 s8b riesine_ota

* ------------------------------------------------------------------------------
* Capacitor banks
* ------------------------------------------------------------------------------
* Top plates (c0) stay on the signal nodes and every switch sits at the bottom
* plate, so no switch drain loads c1.
xc1fix c1  vss  sky130_fd_pr__cap_mim_m3_1 w=22.2  l=22.2   $ 1 pF
xc1ba  c1  bc1  sky130_fd_pr__cap_mim_m3_1 w=38.55 l=38.55  $ 3 x 3 pF
xc1bb  c1  bc1  sky130_fd_pr__cap_mim_m3_1 w=38.55 l=38.55
xc1bc  c1  bc1  sky130_fd_pr__cap_mim_m3_1 w=38.55 l=38.55
xc2fix out vss  sky130_fd_pr__cap_mim_m3_1 w=14.05 l=14.05  $ 0.5 pF less the out parasitics
xc2ba  out bc2  sky130_fd_pr__cap_mim_m3_1 w=27.2  l=27.2   $ 3 x 1.5 pF
xc2bb  out bc2  sky130_fd_pr__cap_mim_m3_1 w=27.2  l=27.2
xc2bc  out bc2  sky130_fd_pr__cap_mim_m3_1 w=27.2  l=27.2
xc1f   c1  bf1  sky130_fd_pr__cap_mim_m3_1 w=38.55 l=38.55  $ 3 pF, 4 pF in all with the fast path
xc2f   out bf2  sky130_fd_pr__cap_mim_m3_1 w=27.2  l=27.2   $ 1.5 pF

* Bank switches are long so that each leaks under 0.1 nA off at ff and 125 C.
xsw1   bc1 big  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw2   bc2 big  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw3   bf1 fast vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw4   bf2 fast vss  vss  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends riesine_biquad
