* ==============================================================================
* bench_clock.spice  5 MHz bench clock with dense time points after each edge
* ==============================================================================

* ngspice's error control does not see the cells switch after a clock edge and
* takes steps of several hundred picoseconds through them, which loses flip-flop
* states. The first three tick sources put a time point every 0.25 ns through
* each 1 ns rise and every 0.5 ns up to 5 ns after its start; the last two put
* one every 0.25 ns through each 1 ns fall and every 0.5 ns up to 3 ns after
* its start, where the flip-flops' master latches open. All run for `ticks`
* clocks from `t_on` (a multiple of the period) and drive nothing but 1 GOhm.
.subckt bench_clock out params: vhigh=1.8 t_on=0 ticks=1
vclk   out 0 pulse(0 {vhigh} 50n 1n 1n 99n 200n)
vtick1 tick1 0 pulse(0 1 {t_on + 50.25n} 0.25n 0.25n 0.25n 200n {ticks})
vtick2 tick2 0 pulse(0 1 {t_on + 51.5n}  0.5n  0.5n  0.5n  200n {ticks})
vtick3 tick3 0 pulse(0 1 {t_on + 53.5n}  0.5n  0.5n  0.5n  200n {ticks})
vtick4 tick4 0 pulse(0 1 {t_on + 150.25n} 0.25n 0.25n 0.25n 200n {ticks})
vtick5 tick5 0 pulse(0 1 {t_on + 151.5n} 0.5n  0.5n  0.5n  200n {ticks})
rtick1 tick1 0 1g
rtick2 tick2 0 1g
rtick3 tick3 0 1g
rtick4 tick4 0 1g
rtick5 tick5 0 1g
.ends bench_clock
