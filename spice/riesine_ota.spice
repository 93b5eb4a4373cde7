* ==============================================================================
* riesine_ota.spice  Current-division transconductor with triode degeneration
* ==============================================================================

.subckt riesine_ota vdd vss pd pdb ib inp inn out s889 s889b s89 s89b s8 s8b

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xpib0     ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58  $ diode for the 1 uA from the bias block
xpib1     ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xpib2     ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xpib3     ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xpnb0     nb      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 0.5 uA into the nmos bias diode
xpnb1     nb      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xnnb0     nb      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ long and wide, stays in weak inversion
xnnb1     nb      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Level-shift followers
* ------------------------------------------------------------------------------
* Each follower sits in its own p-well on a deep n-well with body on source.
* A grounded body would let the shift gain move with the common mode.
xfp       vdd     inp     g1      g1    sky130_fd_pr__nfet_01v8_lvt w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58  $ 80 um2 for offset
xfn       vdd     inn     g2      g2    sky130_fd_pr__nfet_01v8_lvt w=20    l=4     ad=5.8    as=5.8    pd=40.58  ps=40.58  $ matched to xfp
xsfp0     g1      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.5 uA sink
xsfp1     g1      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xsfn0     g2      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xsfn1     g2      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Degenerated pair
* ------------------------------------------------------------------------------
* Pair, triode devices and replica share one n-well tied to cm.
xtp0      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 1.25 uA tail per side
xtp1      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xtp2      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xtp3      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xtp4      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xtn0      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xtn1      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xtn2      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xtn3      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xtn4      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=5     l=4     ad=1.45   as=1.45   pd=10.58  ps=10.58
xm1       dn1     g1      s1      cm    sky130_fd_pr__pfet_01v8_lvt w=40    l=4     ad=11.6   as=11.6   pd=80.58  ps=80.58  $ weak inversion, 160 um2
xm2       dn2     g2      s2      cm    sky130_fd_pr__pfet_01v8_lvt w=40    l=4     ad=11.6   as=11.6   pd=80.58  ps=80.58
xrp       s1      vg      cm      cm    sky130_fd_pr__pfet_01v8_lvt w=16    l=8     ad=4.64   as=4.64   pd=32.58  ps=32.58  $ sets V_L near 100 mV
xrn       s2      vg      cm      cm    sky130_fd_pr__pfet_01v8_lvt w=16    l=8     ad=4.64   as=4.64   pd=32.58  ps=32.58
* The replica holds vg a fixed source-gate voltage below cm, so the triode
* resistance does not move with the input common mode.
xrep      vg      vg      cm      cm    sky130_fd_pr__pfet_01v8_lvt w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ low overdrive keeps vg off vss
xsrep     vg      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.25 uA

* ------------------------------------------------------------------------------
* Root diodes at the core current
* ------------------------------------------------------------------------------
xdn10     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 400 um2, unit 4/10
xdn11     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn12     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn13     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn14     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn15     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn16     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn17     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn18     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn19     dn1     dn1     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn20     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn21     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn22     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn23     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn24     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn25     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn26     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn27     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn28     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xdn29     dn2     dn2     vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Dividers
* ------------------------------------------------------------------------------
* Each divider is built twice, once from each root, so their systematic
* ratio errors cancel at the output. Only the 1:1 flips add a ratio error.

* 889 nS, division by 10
* Series switches cut the short 889 nS outputs from out at the other settings,
* to keep their off leakage away from the nA outputs.
xk889n    out     s889    k889a   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ n+ drain on out
xk889p    out     s889b   k889q   vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ p+ drain on out, same area
xn889a    k889a   g889a   vss     vss   sky130_fd_pr__nfet_01v8     w=2.85  l=5     ad=0.8265 as=0.8265 pd=6.28   ps=6.28   $ short for speed at 200 kHz
xn889b    q889    g889b   vss     vss   sky130_fd_pr__nfet_01v8     w=2.85  l=5     ad=0.8265 as=0.8265 pd=6.28   ps=6.28
xq889d    q889    q889    vdd     vdd   sky130_fd_pr__pfet_01v8     w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58  $ small for a pole above 4 MHz at 112 nA
xq889o    k889q   q889    vdd     vdd   sky130_fd_pr__pfet_01v8     w=8     l=4     ad=2.32   as=2.32   pd=16.58  ps=16.58

* 89 nS, division by 100
xn89a00   out     g89a    n89a_0_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ 9 units in series
xn89a01   n89a_0_1 g89a    n89a_0_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89a02   n89a_0_2 g89a    n89a_0_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89a03   n89a_0_3 g89a    n89a_0_4 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89a04   n89a_0_4 g89a    n89a_0_5 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89a05   n89a_0_5 g89a    n89a_0_6 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89a06   n89a_0_6 g89a    n89a_0_7 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89a07   n89a_0_7 g89a    n89a_0_8 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89a08   n89a_0_8 g89a    vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b00   q89     g89b    n89b_0_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b01   n89b_0_1 g89b    n89b_0_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b02   n89b_0_2 g89b    n89b_0_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b03   n89b_0_3 g89b    n89b_0_4 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b04   n89b_0_4 g89b    n89b_0_5 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b05   n89b_0_5 g89b    n89b_0_6 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b06   n89b_0_6 g89b    n89b_0_7 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b07   n89b_0_7 g89b    n89b_0_8 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn89b08   n89b_0_8 g89b    vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq89d     q89     q89     vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=10    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 100 um2 keeps the pole near 100 kHz
xq89o     out     q89     vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=10    ad=2.9    as=2.9    pd=20.58  ps=20.58

* 8.9 nS, division by 100 then by 10
xn100a00  d2a     g100a   n100a_0_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ first stage
xn100a01  n100a_0_1 g100a   n100a_0_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100a02  n100a_0_2 g100a   n100a_0_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100a03  n100a_0_3 g100a   n100a_0_4 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100a04  n100a_0_4 g100a   n100a_0_5 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100a05  n100a_0_5 g100a   n100a_0_6 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100a06  n100a_0_6 g100a   n100a_0_7 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100a07  n100a_0_7 g100a   n100a_0_8 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100a08  n100a_0_8 g100a   vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b00  d2b     g100b   n100b_0_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b01  n100b_0_1 g100b   n100b_0_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b02  n100b_0_2 g100b   n100b_0_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b03  n100b_0_3 g100b   n100b_0_4 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b04  n100b_0_4 g100b   n100b_0_5 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b05  n100b_0_5 g100b   n100b_0_6 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b06  n100b_0_6 g100b   n100b_0_7 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b07  n100b_0_7 g100b   n100b_0_8 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn100b08  n100b_0_8 g100b   vss     vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a0     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ second-stage diodes, unit 4/10
xd2a1     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a2     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a3     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a4     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a5     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a6     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a7     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a8     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2a9     d2a     d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b0     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b1     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b2     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b3     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b4     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b5     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b6     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b7     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b8     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xd2b9     d2b     d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a00   q8x     d2a     p10a_0_1 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ second stage
xp10a01   p10a_0_1 d2a     p10a_0_2 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a02   p10a_0_2 d2a     p10a_0_3 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a03   p10a_0_3 d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a10   q8x     d2a     p10a_1_1 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a11   p10a_1_1 d2a     p10a_1_2 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a12   p10a_1_2 d2a     p10a_1_3 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a13   p10a_1_3 d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a20   q8x     d2a     p10a_2_1 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a21   p10a_2_1 d2a     p10a_2_2 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a22   p10a_2_2 d2a     p10a_2_3 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10a23   p10a_2_3 d2a     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b00   out     d2b     p10b_0_1 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b01   p10b_0_1 d2b     p10b_0_2 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b02   p10b_0_2 d2b     p10b_0_3 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b03   p10b_0_3 d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b10   out     d2b     p10b_1_1 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b11   p10b_1_1 d2b     p10b_1_2 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b12   p10b_1_2 d2b     p10b_1_3 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b13   p10b_1_3 d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b20   out     d2b     p10b_2_1 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b21   p10b_2_1 d2b     p10b_2_2 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b22   p10b_2_2 d2b     p10b_2_3 vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xp10b23   p10b_2_3 d2b     vdd     vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
* The follower lifts the flip diode drain to about 0.9 V, the level of out,
* because at 0.4 V against 0.9 V the 1:1 flip runs 6% high in weak inversion.
xq8d      q8x     q8      vss     vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 100 um2, pole near 10 kHz
xq8o      out     q8      vss     vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58
xq8f      vdd     q8x     q8      vss   sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
xq8s      q8      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.25 uA follower bias

* ------------------------------------------------------------------------------
* Gain select
* ------------------------------------------------------------------------------
xa889a    dn1     s889    g889a   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo889a    g889a   s889b   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa889b    dn2     s889    g889b   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo889b    g889b   s889b   vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa89a     dn1     s89     g89a    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo89a     g89a    s89b    vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa89b     dn2     s89     g89b    vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo89b     g89b    s89b    vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa100a    dn1     s8      g100a   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo100a    g100a   s8b     vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa100b    dn2     s8      g100b   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo100b    g100b   s8b     vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoq889    q889    s889    vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoq89     q89     s89     vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xod2a     d2a     s8      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xod2b     d2b     s8      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoq8      q8      s8b     vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoq8x     q8x     s8b     vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
xzib      ib      pdb     vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xznb      nb      pd      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xzvg      vg      pdb     vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xzdn1     dn1     pd      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xzdn2     dn2     pd      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends riesine_ota
