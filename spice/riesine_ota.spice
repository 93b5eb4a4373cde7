* ==============================================================================
* riesine_ota.spice  Current-division transconductor with triode degeneration
* ==============================================================================

.subckt riesine_ota vdd vss pd pdb ib inp inn out s889 s889b s89 s89b s8 s8b

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xpib0     ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ diode for the 1 uA, units match the tails
xpib1     ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xpib2     ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xpib3     ib      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xpnb0     nb      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.5 uA into the nmos bias diode
xpnb1     nb      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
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
xtp0      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 1.25 uA per side, 80 um2 units for offset
xtp1      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtp2      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtp3      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtp4      s1      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtn0      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ tail units for offset
xtn1      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtn2      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtn3      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xtn4      s2      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58
xm1       dn1     g1      s1      cm    sky130_fd_pr__pfet_01v8_lvt w=40    l=4     ad=11.6   as=11.6   pd=80.58  ps=80.58  $ weak inversion, 160 um2
xm2       dn2     g2      s2      cm    sky130_fd_pr__pfet_01v8_lvt w=40    l=4     ad=11.6   as=11.6   pd=80.58  ps=80.58
xrp       s1      vg      cm      cm    sky130_fd_pr__pfet_01v8_lvt w=16    l=8     ad=4.64   as=4.64   pd=32.58  ps=32.58  $ sets V_L near 100 mV
xrn       s2      vg      cm      cm    sky130_fd_pr__pfet_01v8_lvt w=16    l=8     ad=4.64   as=4.64   pd=32.58  ps=32.58
* The replica holds vg a fixed source-gate voltage below cm, so the triode
* resistance does not move with the input common mode.
xrep      vg      vg      cm      cm    sky130_fd_pr__pfet_01v8_lvt w=2     l=8     ad=0.58   as=0.58   pd=4.58   ps=4.58   $ low overdrive keeps vg off vss
xsrep     vg      nr      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.25 uA
* The replica sink has a mirror of its own, so the start current into nb does
* not pull vg down and starve the roots.
xpnr      nr      ib      vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.25 uA, the same unit as xpnb
xnnr      nr      nr      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58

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

* Each divider is built twice, once from each root, so their systematic
* ratio errors cancel at the output. Only the 1:1 flips add a ratio error.

* ------------------------------------------------------------------------------
* 889 nS for fsel 2
* ------------------------------------------------------------------------------
* Division by 8 in identical composites from both roots, then a 1:1 flip.
* This path serves only the 20 kHz setting, so its devices are sized for
* matching. Series switches keep their off leakage away from the nA outputs.
xk889n    out       s889    k889a     vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ n+ drain on out
xk889p    out       s889b   k889q     vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ p+ drain on out, same area
xn889a00  k889a     g889a   n889a_0_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58  $ 5 strings of 4 units, 800 um2
xn889a01  n889a_0_1 g889a   n889a_0_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a02  n889a_0_2 g889a   n889a_0_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a03  n889a_0_3 g889a   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a10  k889a     g889a   n889a_1_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a11  n889a_1_1 g889a   n889a_1_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a12  n889a_1_2 g889a   n889a_1_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a13  n889a_1_3 g889a   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a20  k889a     g889a   n889a_2_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a21  n889a_2_1 g889a   n889a_2_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a22  n889a_2_2 g889a   n889a_2_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a23  n889a_2_3 g889a   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a30  k889a     g889a   n889a_3_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a31  n889a_3_1 g889a   n889a_3_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a32  n889a_3_2 g889a   n889a_3_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a33  n889a_3_3 g889a   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a40  k889a     g889a   n889a_4_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a41  n889a_4_1 g889a   n889a_4_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a42  n889a_4_2 g889a   n889a_4_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889a43  n889a_4_3 g889a   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b00  q889      g889b   n889b_0_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58  $ same composite from the other root
xn889b01  n889b_0_1 g889b   n889b_0_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b02  n889b_0_2 g889b   n889b_0_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b03  n889b_0_3 g889b   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b10  q889      g889b   n889b_1_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b11  n889b_1_1 g889b   n889b_1_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b12  n889b_1_2 g889b   n889b_1_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b13  n889b_1_3 g889b   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b20  q889      g889b   n889b_2_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b21  n889b_2_1 g889b   n889b_2_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b22  n889b_2_2 g889b   n889b_2_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b23  n889b_2_3 g889b   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b30  q889      g889b   n889b_3_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b31  n889b_3_1 g889b   n889b_3_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b32  n889b_3_2 g889b   n889b_3_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b33  n889b_3_3 g889b   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b40  q889      g889b   n889b_4_1 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b41  n889b_4_1 g889b   n889b_4_2 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b42  n889b_4_2 g889b   n889b_4_3 vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xn889b43  n889b_4_3 g889b   vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889d0   q889      q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58  $ 200 um2 flip, pole near 200 kHz at 150 nA
xq889d1   q889      q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889d2   q889      q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889d3   q889      q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889d4   q889      q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889o0   k889q     q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889o1   k889q     q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889o2   k889q     q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889o3   k889q     q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xq889o4   k889q     q889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58

* ------------------------------------------------------------------------------
* Fast path for fsel 3
* ------------------------------------------------------------------------------
* Selected by s889 and s89 together. Half the root current, about 4.4 uS, on
* 4 pF and 2 pF. The flip runs at 565 nA, so 200 um2 units keep the mirror
* poles above 1 MHz and the output mirror under 1 mV of offset.
xkfn0     out       s889    kfn_1     vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ two switches in series give the AND of the selects
xkfn1     kfn_1     s89run  kfn       vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xkfp0     out       s889b   kfp_1     vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ p+ drain on out, same area as xkfn0
xkfp1     kfp_1     s89runb kfp       vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xnfa0     kfn       gfa     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58  $ half of the root, unit 4/10
xnfa1     kfn       gfa     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnfa2     kfn       gfa     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnfa3     kfn       gfa     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnfa4     kfn       gfa     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnfb0     qf        gfb     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58  $ flip from the other root, same units
xnfb1     qf        gfb     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnfb2     qf        gfb     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnfb3     qf        gfb     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xnfb4     qf        gfb     vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xqfd0     qf        qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58  $ pfet unit 4/10
xqfd1     qf        qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xqfd2     qf        qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xqfd3     qf        qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xqfd4     qf        qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4     l=10    ad=1.16   as=1.16   pd=8.58   ps=8.58
xqfo0     kfp       qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4.06  l=10    ad=1.1774 as=1.1774 pd=8.7    ps=8.7  $ 0.06 um wider to cancel the flip output conductance error
xqfo1     kfp       qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4.06  l=10    ad=1.1774 as=1.1774 pd=8.7    ps=8.7
xqfo2     kfp       qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4.06  l=10    ad=1.1774 as=1.1774 pd=8.7    ps=8.7
xqfo3     kfp       qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4.06  l=10    ad=1.1774 as=1.1774 pd=8.7    ps=8.7
xqfo4     kfp       qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=4.06  l=10    ad=1.1774 as=1.1774 pd=8.7    ps=8.7


* ------------------------------------------------------------------------------
* 89 nS for fsel 1, division by 100
* ------------------------------------------------------------------------------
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
xq89d0    q89     q89     q89d_1  vdd   sky130_fd_pr__pfet_01v8     w=10    l=20    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 400 um2 flip for offset, pole near 25 kHz
xq89d1    q89d_1  q89     vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=20    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 100 um2 keeps the pole near 100 kHz
xq89o0    out     q89     q89o_1  vdd   sky130_fd_pr__pfet_01v8     w=10    l=20    ad=2.9    as=2.9    pd=20.58  ps=20.58  $ W kept so the out drain is unchanged
xq89o1    q89o_1  q89     vdd     vdd   sky130_fd_pr__pfet_01v8     w=10    l=20    ad=2.9    as=2.9    pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* 8.9 nS for fsel 0, division by 100 then by 10
* ------------------------------------------------------------------------------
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
xq8d0     q8x     q8      q8d_1   vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58  $ 400 um2 flip for offset, W kept so the out drain is unchanged
xq8d1     q8d_1   q8      q8d_2   vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58
xq8d2     q8d_2   q8      q8d_3   vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58
xq8d3     q8d_3   q8      vss     vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58
xq8o0     out     q8      q8o_1   vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58
xq8o1     q8o_1   q8      q8o_2   vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58
xq8o2     q8o_2   q8      q8o_3   vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58
xq8o3     q8o_3   q8      vss     vss   sky130_fd_pr__nfet_01v8     w=5     l=20    ad=1.45   as=1.45   pd=10.58  ps=10.58
xq8f      vdd     q8x     q8      vss   sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58
xq8s      q8      nb      vss     vss   sky130_fd_pr__nfet_01v8     w=10    l=8     ad=2.9    as=2.9    pd=20.58  ps=20.58  $ 0.25 uA follower bias

* ------------------------------------------------------------------------------
* Gain select
* ------------------------------------------------------------------------------
* Each gate is passed through two switches in series and pulled down by either
* select, so s889 with s89 enables the fast path alone.
xa889a    dn1       s889    h889a     vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xc889a    h889a     s89b    g889a     vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo889a    g889a     s889b   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp889a    g889a     s89     vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa889b    dn2       s889    h889b     vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xc889b    h889b     s89b    g889b     vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo889b    g889b     s889b   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp889b    g889b     s89     vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa89a     dn1       s89     h89a      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xc89a     h89a      s889b   g89a      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo89a     g89a      s89b    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp89a     g89a      s889    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa89b     dn2       s89     h89b      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xc89b     h89b      s889b   g89b      vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo89b     g89b      s89b    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xp89b     g89b      s889    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xafa      dn1       s889    hfa       vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xcfa      hfa       s89     gfa       vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xofa      gfa       s889b   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpfa      gfa       s89b    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xhfa      hfa       s889b   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ holds the node between the switches in power-down
xafb      dn2       s889    hfb       vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xcfb      hfb       s89     gfb       vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xofb      gfb       s889b   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpfb      gfb       s89b    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xhfb      hfb       s889b   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa100a    dn1     s8      g100a   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo100a    g100a   s8b     vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xa100b    dn2     s8      g100b   vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xo100b    g100b   s8b     vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoq889    q889      s889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpq889    q889      s89b    vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoq89     q89       s89     vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpq89     q89       s889b   vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoqf      qf        s889    vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xpqf      qf        s89     vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xod2a     d2a     s8      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xod2b     d2b     s8      vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoq8      q8      s8b     vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoq8x     q8x     s8b     vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
xzib      ib      pdb     vdd     vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xznb      nb      pd      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xznr      nr      pd      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ holds gates only
xzvg      vg      pd      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ triode devices start on
xzdn1     dn1     pd      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xzdn2     dn2     pd      vss     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* ------------------------------------------------------------------------------
* Start-up hold
* ------------------------------------------------------------------------------
* From power-down until nb, the roots and the fast flip carry current, out is
* tied to inp and the fast path output is open, so the filter wakes at the
* input level whatever the bias does meanwhile.
xhtail0   hold      ib      htail     vdd   sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58  $ about 15 nA tail copy
xhtail1   htail     ib      vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=20    ad=0.29   as=0.29   pd=2.58   ps=2.58
xhroot1   hold      dn1     hflip     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ small, since gate area on dn1 and dn2 raises the fsel 3 peaking
xhroot2   hold      dn2     hflip     vss   sky130_fd_pr__nfet_01v8     w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xhflip    hflip     flipok  hnb       vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ switch only
xhsel0    hflip     s889b   hnb       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ no flip check off the fast path
xhsel1    hflip     s89b    hnb       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xhnb      hnb       nb      vss       vss   sky130_fd_pr__nfet_01v8     w=4     l=1     ad=1.16   as=1.16   pd=8.58   ps=8.58  $ passes the root copies only once nb is up
xhset     hold      pdb     vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ precharge in power-down, minimum
xhcap     hold      vss     sky130_fd_pr__cap_mim_m3_1  w=6.5   l=6.5   $ about 85 fF, so hold falls over 3 to 4 us
xhinvp    holdb     hold    vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ weak pull-up, switches near 0.6 V
xhinvn    holdb     hold    vss       vss   sky130_fd_pr__nfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ strong pull-down against xhinvp
xhbufp    holdd     holdb   vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ logic, minimum
xhbufn    holdd     holdb   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xhn       out       holdd   inp       vss   sky130_fd_pr__nfet_01v8_lvt w=4     l=0.5   ad=1.16   as=1.16   pd=8.58   ps=8.58  $ lvt and wide to pass 0.9 V at ss and -40 C
xhp       out       holdb   inp       vdd   sky130_fd_pr__pfet_01v8     w=5.5   l=0.5   ad=1.595  as=1.595  pd=11.58  ps=11.58  $ plain p+ of this size balances the lvt n+ leakage on out at 125 C

* The fast path output switches stay open while held and close when hold
* passes about 1 V, about 1 us before the hold switch opens, so the step of
* the mirror drains returning to their working levels goes into dac while the
* filter nodes are still tied to it. A third switch in series added enough
* resistance to raise the fsel 3 peaking by 0.17 dB at fast, so the existing
* switch is gated instead.
xhnearp   hnear     hold    hnearh    vdd   sky130_fd_pr__pfet_01v8_lvt w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ strong lvt pull-up, switches near 1 V
xhnears   hnearh    pd      vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ blocks the lvt leakage in power-down (0.2 uA each at ff and 125 C)
xhnearn   hnear     hold    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xhfarp    hfar      hnear   vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ logic, minimum
xhfarn    hfar      hnear   vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs89n0    s89run    s89b    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ logic, minimum
xs89n1    s89run    hfar    vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs89p0    s89h      s89b    vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58  $ series pull-ups drive the output switch gates
xs89p1    s89run    hfar    s89h      vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xs89ip    s89runb   s89run  vdd       vdd   sky130_fd_pr__pfet_01v8     w=1     l=0.5   ad=0.29   as=0.29   pd=2.58   ps=2.58
xs89in    s89runb   s89run  vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* The fast flip starts from vdd and lags the roots by about 2 us, so on the
* fast path the hold also waits for it.
xfcopy    flipok    qf      vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=2     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ small, since gate area on qf raises the fsel 3 peaking
xfsink    flipok    dn2     vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=4     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ about half the flip copy
xfclr     flipok    pd      vss       vss   sky130_fd_pr__nfet_01v8     w=0.42  l=1     ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ clears the check in power-down, minimum

* Start current into nb. nb comes up microseconds after the tails on its own,
* and the tails then lift s1, s2 and through the pair g1, g2, which kicks the
* inputs. The source follower fades the current out while hold falls through
* about 1.2 V, so nb has settled again before the switch opens.
xkick0    kick      pd      vdd       vdd   sky130_fd_pr__pfet_01v8     w=0.42  l=15    ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ 0.4 to 1.1 uA, off in power-down
xkick1    kick      hold    nb        vss   sky130_fd_pr__nfet_01v8     w=1     l=1     ad=0.29   as=0.29   pd=2.58   ps=2.58  $ follower, off once hold falls to about 1.2 V

.ends riesine_ota
