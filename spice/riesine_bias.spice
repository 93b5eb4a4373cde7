* ==============================================================================
* riesine_bias.spice  Reference current mirror with power-down
* ==============================================================================

* Every branch sinks from a PMOS diode in its consumer, so vdd feeds nothing here.
.subckt riesine_bias vdd vss pd ibias ib_ota1 ib_ota2 ib_buf

* ------------------------------------------------------------------------------
* Reference diode and mirror
* ------------------------------------------------------------------------------
xdiode  ibias   ibias  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 32 um2, strong inversion for matching
xota1   ib_ota1 ibias  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, Vdsat near 0.1 V at the slow corner
xota2   ib_ota2 ibias  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1 uA, same as xota1
xbufa   ib_buf  ibias  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 uA as two unit devices
xbufb   ib_buf  ibias  vss  vss  sky130_fd_pr__nfet_01v8  w=4  l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The switch takes the outside current to vss, so every mirror gate sits at vss.
xoff    ibias   pd     vss  vss  sky130_fd_pr__nfet_01v8  w=1  l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leaks about 20 pA at the fast corner

.ends riesine_bias
