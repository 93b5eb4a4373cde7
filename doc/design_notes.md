# Riesine Design Notes

Each design failure met while building the macro is kept here with its cause and its fix. Figures name the run that showed them. All runs so far are schematic.

## 1. String power-down switch too weak in the cold

A first string switch of 100 um of pfet_01v8 at `refh` measured 139 Ohm at tt and 543 Ohm at ss and -40 C (operating point with 1.0 V of gate drive, one finger scaled by twenty). With 1.0 V at its source the device is barely above threshold in the cold, and the taps bench read a systematic error of -0.051 % of span at tap 32 at tt alone. The switch is now 480 um (96 fingers of 5 um), about 115 Ohm at ss and -40 C, and the taps row reads -0.057 % (3 sigma of 30 samples) at tt and -0.055 % at the slow corner.

## 2. ngspice control language has no round()

The taps bench first called round() in its control block and every sample failed with "no function as round with that arity". It now uses floor(x + 0.5).

## 3. Buffer offset and gain at the fast corner

With a 200/0.5 um lvt output device and an 8/8 um first-stage mirror, the output device needed much less source-gate voltage than the mirror, so the first-stage output sat 0.17 V above the mirror node and the load PMOS neared triode at ff. The buffer then showed 8 mV of systematic offset and 39 dB of loop gain (1.1 % follower error). A 48/4 um mirror and an output length of 0.7 um make the two source-gate voltages track. The systematic offset is now under 0.7 mV and the loop gain at least 48.5 dB at every corner (buffer runs in its own folder, three corners).

## 4. Buffer bandwidth under 1 MHz

The first compensation, 7.3 pF with a 2 kOhm zero resistor, gave 0.78 MHz. The load pole (gm2 / CL, about 1.3 MHz) sits near the crossover because the lvt output device runs close to weak inversion at 50 uA, so a smaller capacitor alone costs phase margin. A 32 kOhm zero resistor puts the zero in the left half plane near the load pole, and 3.8 pF then gives 1.16 to 1.88 MHz with 58 to 76 degrees over the three corners (buffer_loop bench). With the zero resistor near 1 / gm2 the fast corner fell to 31 degrees.

## 5. Copied decks need signoff's start-up options

A deck copied from a signoff run folder and run with plain ngspice stopped at ss with "Fatal: Dsub negative" in the 0.42 um hvt bin. signoff starts ngspice with `ng_nomodcheck` and `ngbehavior=hsa`, so a private run folder needs a `.spiceinit` with both lines.

## 6. pfet_01v8_lvt below 0.35 um

The kit has no pfet_01v8_lvt bin under 0.35 um, and a shorter device ends the run with "incomplete or empty netlist".

## 7. Stacked current dividers were inaccurate

Series strings of unit devices divided against a parallel unit diode gave ratio errors of 6 to 17 % at 112 nA and 15 to 32 % at 15 nA in the kit models, which is tens of millivolts of OTA offset. Each divider is now built twice, once from each root diode, so the errors cancel between the two halves, and a 1:1 mirror turns the signal round at the output (OTA characterisation runs at tt).

## 8. The 1:1 flip of the 8.9 nS path ran 6 to 7 % high

Its diode sat at 0.4 V while its output sat at 0.9 V, and in weak inversion even a 20 um length does not hide that. An NMOS follower now lifts the diode's drain to about 0.97 V, and the systematic offset at 8.9 nS is about 1.3 mV (lone OTA, inputs at 0.9 V, tt).

## 9. The 889 nS path had too much excess phase

With long device stacks and 400 um^2 flips the 889 nS path showed -36 degrees at 200 kHz. Short single output devices (2.85/5 um, flips 8/4 um) cut this to -11 degrees. The cost is random offset at fsel 2 and 3, which the offset bench shows (section 11).

## 10. OTA1's inverting input on the wrong node

OTA1's inverting input was first wired to its own output node (C1) instead of the filter output. The filter then became two cascaded first-order sections, and every cutoff came out near 0.63 of its target with no peaking (filter bench at tt). The inverting input now takes the output, as the Butterworth topology needs.

## 11. Output offset over the limit at fsel 2 and 3 (attempt 1)

The offset bench at tt with 30 samples at each of -40, 27 and 125 C reads a 3-sigma output offset of -29.2 mV at -40 C against 15 mV. The 889 nS settings contribute a sigma of 6.2 to 6.7 mV, the 8.9 and 89 nS settings 2.7 to 2.9 mV. The 889 nS output devices are 10 um^2 and its flips 32 um^2, well below the 400 um^2 that the offset budget assumes, because larger devices there added too much phase at 200 kHz (section 9). The row stays in the pending list.

## 12. Bank-switch leakage sized by channel length

At ff and 125 C with the floating plate 0.1 V below ground, a 1/2 um bank switch leaked 0.27 nA, 0.42/4 um leaked 0.13 nA and 0.42/8 um leaked 0.099 nA (filter bench, fast). About 0.07 nA of that is junction current that a longer channel does not remove, so the switch sits 1.5 % under its 0.1 nA bound.

## 13. Logic synthesis script details

Yosys script files do not expand environment variables, so the synthesis script is Tcl and reads the Liberty path and output name from the environment. `check -assert` first reported `sel` and `sel_n` as undriven because the kit cells had no port directions until the Liberty file was read with `read_liberty -lib` ahead of synthesis. `dfflibmap` put a reset inverter in front of every flip-flop and abc kept all 56 of them, so `opt_merge` now runs before abc (318 cells became 263). `splitnets -ports` turned the buses into escaped one-bit ports that the testbench could not connect, so the converter splits bus bits itself.

## 14. Testbench pitfalls in Icarus Verilog

Icarus returns 1 from `$isunknown` on a concatenation of known values, so the reset test checks an XOR reduction instead. A reset that starts at 1 gives no rising edge, so the testbench starts `rst` low and raises it at 1 ns. Constant selects in `always_comb` drew "not fully supported" warnings, so the ring's next state is written as continuous assignments.

## 15. Converter accepted a constant on a cell pin

The Verilog to SPICE converter first passed a literal constant on a cell pin through to the netlist. It now exits 1 on it, and a test case holds that.

## 16. Clock edge inside the logic

The clock from a buf_2 rose in about 0.8 ns across the 56 clock pins. One clkbuf_8 inside the logic now drives them all.

## 17. Divider lost counts in the transistor simulation

The first top runs showed the token parked on tap 16 for the whole run. A run of the logic alone with its counter bits probed showed bit 0, a toggle flip-flop, moving before its clock edge and back again, so the counter read 63, 63, 61, 59, 59, 57 instead of counting down, while the same flip-flop alone toggled correctly and the Icarus testbench on the same mapped netlist passes every case. The kit cells' transistors carry no junction areas, so the latch nodes inside the flip-flops hold almost no charge, and with long time steps Newton settles some of them into the wrong state. Runs of the logic with its synchroniser over 24 us (tt) gave these results:

| Simulator setting | Result over 24 us | CPU time |
|---|---|---|
| KLU, trtol 7 | counter wrong from the first clocks | 43 s for 3 us |
| KLU, trtol 3, bypass | four steps, then the ring stalled | 410 s |
| default solver, with or without bypass | one step, then the ring stalled | 410 to 490 s |
| KLU, cshunt 1 fF | stepping, slope turns at the ends, first step 6 clocks early, one two-token clock repaired by the ring | 381 s |
| KLU, cshunt 5 fF | token lost once during the wait and reloaded on tap 16, clean stepping after that | 578 s |
| KLU, cshunt 1 fF, trtol 3 | clean stepping every two clocks and slope turns at the ends, first step 7 clocks early | 525 s |

The top bench now runs KLU with cshunt of 1 fF, a stand-in for the junction and wiring capacitance that the kit's cell netlists leave out, and trtol of 3. The first step still comes about 7 clocks before the 64 that the RTL and the Icarus testbench give, so some count is still lost during the wait in the transistor simulation. Its cause was not found. The logic testbench in Icarus remains the check of the logic's function. This setting was later replaced: cshunt and trtol are dropped, the mapped netlist is buffered (section 22) and the bench clock forces time points after each rising edge (sections 23 and 24).

## 18. Top bench run time

A top-bench run of 128 us takes more than 50 CPU-minutes against the 10 minutes planned (a CI run on a clean clone had not finished a corner after 50), so the reading of the power-down current after the first entry was dropped. The bench reads it after entering power-down again from full operation, which is the harder case, and CI runs the three corners in parallel.

## 19. Offset of the 889 nS path (attempt 2)

The mirror pole scales with output current over device area, while mismatch falls only with the square root of area, so at 113 nA no 889 nS path was both fast enough for 200 kHz and matched well enough. Larger devices with the flip at the root current gave 25 degrees of excess phase and 3.1 to 5.3 dB of peaking at fsel 3, and a phase-lead resistor in series with the fsel 3 banks did not track over the corners. The fix gives fsel 3 its own path at half the root current (about 4.4 uS) into a 3 pF and 1.5 pF bank (4 pF and 2 pF in all), with 200 um^2 flips at 565 nA. The 889 nS path now serves fsel 2 alone and is sized for matching (800 um^2 composites from both roots, a 200 um^2 flip), and the 89 and 8.9 nS flips grew to 400 um^2 by series units. The offset row now reads -13.4 mV 3 sigma at -40 C against 15 mV (offset bench, tt, 30 samples at each temperature).

Four trials failed on the way. Running fsel 3 on the existing large banks held their plates and read 6.9 uA of bank leakage. The 89 nS path on small banks for fsel 2 gave 5 to 13 dB of peaking. An nfet composite on one side against a pfet composite on the other left -12.9 mV of systematic offset at 27 C and +6.7 mV at 125 C, because body effect in stacked units does not cancel between n and p, so both sides now use identical nfet composites and a 1:1 flip. Widening the flips at the output drain gave +10 mV at fsel 0 and 125 C from unbalanced junction leakage on C1, so length was added with series units instead. An nfet of 40 um length is outside the model's range and became series 5/20 units.

## 20. Side effects of the new fsel 3 path

The 20 kHz setting now divides by 8, so its cutoff is 25.3 kHz at tt (28.0 kHz slow, 23.9 kHz fast), and the 200 kHz setting reads 317 kHz at tt (347 kHz slow, 305 kHz fast) in the filter bench. Neither cutoff is a row. The lag budget allows 120 to 600 kHz for the 200 kHz setting, and the biquad alone gives 13.5 to 15.8 degrees of lag at 39 kHz over the three corners.

## 21. Logic bench did not read the simulated netlist

In the first clean-clone CI run signoff refused the logic bench's figure because the command never read `$SIGNOFF_NETLIST`, so nothing tied the Icarus result to the circuit that ngspice simulates. The logic bench now reads that netlist and fails unless its riesine_logic subcircuit equals the one converted from the netlist tested in Icarus (signoff sim of the logic bench, 48 passed).

## 22. Mapped logic over the library's slew limit

Abc drove the divider's `step` from one nor4_1 into 42 inputs (3.55 ns slew at tt and 7.97 ns with the ss, -40 C Liberty, against 1.5 ns, and 0.09 pF against 0.04 pF) and the reset from one clkinv_1 into 56 pins. The resizer in `abc -D` did not buffer either net, and OpenROAD's `repair_design` after placement-free sizing only resized two cells. `repair_design -pre_placement` at the typical, slow and fast Liberty corners inserts 30 buffers on 99 nets (265 cells became 295), and `make logic-limits` and the logic tests then read no max slew, capacitance or fanout violation at any of the three corners (OpenSTA, `scripts/check_logic_limits.tcl`). The library sets no fanout limit, so the design carries its own of 16. The logic tests also check that the netlist before the resizer is reported with violations (100 slew violations) and that a garbled netlist is refused.


## 23. Logic-alone qualification bench

`benches/logic_alone.sp` runs the mapped logic as the macro holds it: on the switched rail behind the 5 um hvt header with 5 x 1.82 pF of MIM decoupling, reset by the three release flip-flops on `vdd`, with the cosine clamp, the array with its string on the select lines and the floorplan wire loads. The clock is `benches/bench_clock.spice` through a clkbuf_4, `div` is 0 through buf_1 cells, and pd is released after 2 us from a dead logic rail. The run lasts 94 us, so the logic runs about 91 us (457 clocks) after release.

`riesine_tools/logic_alone_post.py` reads each of the 33 select lines, the slope and the 14 count bits 100 ns after every rising clock edge that follows the release of `hold`, and compares them with the RTL, which Icarus Verilog runs through `riesine_tools/ring_reference.sv` for the same number of clocks. A level between 20 % and 80 % of `vddl` at the sample counts as an error for that clock. `token_errors` counts the clocks at which any select line or the slope differs, and `count_errors` those at which any count bit does. `rail_dip_mv` is the largest fall of `vddl` within 20 ns after a rising edge, taken from its level 1 ns before the edge. The first five differing clocks are listed in `post.log`.

The bench is run at each corner outside CI, because one corner takes more than an hour of CPU:

    signoff sim benches/logic_alone.toml logic_alone --corner CORNER -j 1 --out build/signoff/logic_alone.CORNER

The runs so far are listed below. CPU time is ngspice's analysis time, with five to eight runs sharing the 8 cores.

| Corner | Run | token_errors | count_errors | Rail dip (mV) | CPU s | CPU s per us |
|---|---|---|---|---|---|---|
| tt | 18 us (77 clocks), `t_run` set to 16 us | 0 | 0 | 73.8 | 913 | 50.7 |
| tt | 92 us (457 clocks) | 0 | 0 | 90.8 | 4036 | 42.9 |
| slow | 92 us (457 clocks) | 0 | 0 | 69.5 | 4940 | 52.6 |
| fast | 92 us (457 clocks) | 0 | 0 | 132.8 | 3870 | 41.2 |

The three 92 us runs were made with `make -j3 logic-qualify` on the netlist of section 22 and the bench clock of `benches/bench_clock.spice` (a time point every 0.25 ns through each rise and every 0.5 ns to 5 ns after it), so that setting is qualified at the three corners. From 5 us on, the switched rail sat at a median of 1.77, 1.60 and 1.92 V and fell no lower than 1.71, 1.55 and 1.85 V at tt, slow and fast.

## 24. Top bench cost and the settled period

The top bench was first run with the logic exact (section 22 netlist, `benches/bench_clock.spice`) over a 68 us sequence after release, with 32 us of power-down before release and a second 32 us power-down after operation at the fast corner. Each corner ran alone in ngspice with six to nine runs sharing the 8 cores. The table gives ngspice's `rusage` figures.

| Corner | Simulated | CPU s | Time points | Newton iterations | token_errors |
|---|---|---|---|---|---|
| tt | 70 us | 4964 | 34822 | 172778 | 0 |
| slow | 70 us | 5841 | 37421 | 209505 | 0 |
| fast | 132 us | 6540 | 47029 | not printed | 0 |

Every time point costs about five Newton iterations, and loading the 3540 transistors of the logic takes three quarters of the analysis time (a 5 us profile at tt: 154 s of load in 209 s). The clock's extra time points account for about a quarter of the logic's cost (logic alone over 18 us at tt: 913 s with them, 688 s with the plain clock, 812 s with corners every 1 ns instead of every 0.5 ns), and ngspice's `bypass` saved 5 %. 8 us of power-down at the fast corner cost 209 s, so each power-down phase of 32 us costs about 14 CPU-minutes.

The first post read 38.2 kHz at tt, because it took the frequency over two periods that began at the first upward crossing after the wait, where the sine leaves a flat midline early. The settled period is now the one between the first two downward crossings after the wait, which are about 27 and 53 us after release, so the run stops 56 us after release. On the runs above this reads 39.0625 kHz at every corner. The second power-down entry was dropped from the bench for its cost. The post script first failed on a relative run folder ("iverilog exited with 255: Code generator failure"), because the RTL reference compiled in that folder with a path relative to it. The reference now makes the folder absolute, and a test runs it from a relative one.

With both changes one top run took 68.5, 77.2 and 77.1 CPU-minutes (28634, 30735 and 34372 time points) at tt, slow and fast in a clean-clone run of `.ci/run`, with the three corners and the offset samples sharing the 8 cores, still about twice the 40 CPU-minutes aimed for. `minutes` is 110.

That run also showed that signoff's goals bound only the figures of specification rows, so a `[[goal]]` on `top.token_errors` was an error (no such figure). The goal was removed, and the top post script now exits 1 when any clock differs from the RTL, which leaves every top row of that run unmeasured.

## 25. A hold switch alone passed the OTA start-up into dac

A first fix tied c1 and the filter output to `dac` from power-down until the OTA roots carried current. The nodes then started at the string level, but the start-up currents of the OTAs went through the switches into the tap resistance and moved `dac` by +45 and -55 mV at tt (wake bench of the analog path, which section 38 describes). Two causes were found. `nb` comes up microseconds after the tails, so the tails first lift s1 and s2, the pair gates g1 and g2 follow them up to vdd, and their return couples through the follower gates into the inputs. The fast flip then starts from vdd about 2 us after the roots, so the n side sinks the full 0.56 uA alone. The fast path output is now open while held, `nb` gets a start current, and the hold waits for `nb`, the roots and the flip.

## 26. Hold detector that never released

With a 1 um wide PMOS copy of the tail against two 1 um wide NMOS copies of the roots, `hold` stayed near vdd at tt (46 nA against 2 x 23 nA in an operating point run), because the narrow PMOS carries almost twice its share. The tail copy is now two 1/20 um devices in series, and the root copies pass several times its current when settled.

## 27. Flip check left high from power-down

The flip check node was pulled high in power-down by the path-select PMOS devices and floated there after release, so the hold fell at 6 us at tt while the fast flip was still at 1.64 V, and the output fell to 0.63 V (wake bench, tt). The node is now cleared in power-down, and off the fast path the check is bypassed in the hold chain instead.

## 28. No operating point for nfet_01v8 at 0.42/20 um at ss and -40 C

A wake run at the slow corner stopped with a singular matrix in gmin stepping and in the transient operating point. A lone nfet_01v8 of 0.42/20 um fails the same way at ss and -40 C, while 0.42/15 um and 1/20 um solve. Devices 0.42 um wide are kept at 15 um length or less.

## 29. Start sinks on g1 and g2 too weak

Start sinks of about 0.2 uA on the follower outputs, mirrored from the tails, did not hold g1 and g2 while the tails charged s1 and s2, and vg went to 1.4 V again (wake bench, tt). A current of 0.4 to 1.1 uA into `nb` from release does, because it brings the follower sinks up before the tails.

## 30. Start current into nb starved the roots

With the replica sink on `nb`, the start current into `nb` also raised the replica current, so up to half of the tail current left through vg and the roots ran at about 60 % during the hold (wake bench, fast). The replica sink now has a one-unit mirror of its own from `ib`, at the same nominal 0.25 uA.

## 31. Step of the start current coupled into the filter

Ending the start current on one edge moved g1 and g2 by 60 to 80 mV, and through the follower gate capacitance (the whole gate area, since the body is on the source) the filter nodes jumped by 10 to 30 mV (wake bench, tt and fast). The start current now passes a source follower whose gate is `hold`, so it fades while `hold` falls through about 1.2 V, while the filter nodes are still tied to `dac`.

## 32. Hold switch too weak at ss and -40 C

A 1 um transmission gate of plain devices does not pass 0.9 V at ss, 1.62 V and -40 C, and c1 and the output stayed 30 to 130 mV below `dac` through the whole hold (wake bench, slow). The NMOS of the hold switch is now a 4/0.5 um nfet_01v8_lvt.

## 33. lvt hold switch leaked onto c1 at 125 C

With a 4 um pfet_01v8_lvt beside the lvt NMOS, the output offset at fsel 0 moved from +1.29 mV to -9.16 mV at tt and 125 C, and from -0.21 mV to -10.87 mV at ff and 125 C (offset deck without mismatch). The lvt n+ junction of that size leaks 46 pA at 0.9 V and 125 C against 7 pA for the lvt p+ junction, and two such switches sit on c1. A plain 5.5/0.5 um pfet_01v8 leaks about as much as the lvt NMOS, and the offsets now read +1.18 mV (tt) and -0.23 mV (ff) at fsel 0 and 125 C.

## 34. Gate area on the root and flip nodes raised the fsel 3 peaking

The filter bench at fast read 0.967 dB of peaking at fsel 3 against 0.80 dB before. Removing the hold detector's gates one at a time in a fsel 3 deck showed 0.10 dB from 20 to 30 um^2 of extra gate on dn1 and dn2 and 0.05 dB from 10 um^2 on qf, and a third switch in series with the fast path output added 0.015 dB. The detector devices on these nodes are now 0.42 um wide and 2 or 4 um long, the hold acts on the existing output switches through a NOR gate, and the peaking reads 0.806 dB at fast.

## 35. Release step of the fast path output

Closing the fast path output on the same edge that opened the hold switch moved the filter output by 14 to 24 mV at once (wake bench, every corner). The output devices sit in triode with no current while the path is open, and as their drains return to the working levels their channel charge kicks qf and the root gates, so the p side lags for a few hundred nanoseconds. The path now closes when `hold` passes about 1 V, while the filter nodes are still tied to `dac`, so the step goes into the string. Tying the two open drains together instead pulled both to vss, because the n side is the stronger (wake bench, tt). The inverter that detects 1 V has an lvt pull-up, and with it alone the analog supply current in power-down at ff and 125 C rose from 13.5 nA to 0.425 uA (wake bench, fast). A plain PMOS gated by `pd` now sits in series with it.

## 36. Buffer start glitch

The buffer started with its bias, so its sink came on while `first` was still slewing down from vdd and pulled the output 100 to 150 mV below the filter output about 1 us after release (wake bench, every corner). These variants were tried:

- A 0.5 MOhm and 1 pF filter on the sink gate let the lvt output device leak about 2 uA unopposed at ff and 125 C (+14 mV), and at tt the output still followed the filter node while it rose from 0.8 V (-60 mV).
- The sink biased from a copy of `mirror` with the loop closed gave -70 mV, because a filter output a few millivolts below 0.9 V drives `first` to vdd.
- A slow descent of `first` on a quarter of the tail current gave -15 mV, and with a sink that ramps in after the output device +21 and -28 mV.
- A capacitor from a diode copy of the load current into the output did not track, because the copy cannot charge 3 pF in time.

The kept version ties `first` to `mirror` and keeps the output stage off until `run`, about 3 us after release, and then starts both output devices and the loop on one edge. Its remaining droop, -14 mV at tt and -21 mV at slow about 1.5 us after release, is the Miller capacitor's charge while `first` leaves vdd with nothing driving the output. Removing it needs `first` near its working level in power-down, which takes a reference that does not exist there without current.

## 37. Output offset after the wake-up changes

The offset bench at tt with 30 samples at each temperature was run twice with these changes.

| Netlist | -40 C | 27 C | 125 C |
|---|---|---|---|
| before the changes (section 19) | -13.4 mV | not recorded | not recorded |
| after section 33 | -15.02 mV | -12.50 mV | not recorded |
| final | -16.04 mV | -13.17 mV | +13.00 mV |

The systematic offsets moved by less than 0.1 mV at -40, 27 and 125 C (offset deck without mismatch, every cutoff). Sample 1 at -40 C and fsel 0 reads -2.87 mV with the netlists before the changes, -4.48 mV after section 33 and -3.37 mV in the final run. Sample 2 reads +0.46, +2.41 and +1.06 mV, and +4.58 mV with only the replica sink moved back to `nb`. The mismatch draws follow the device list, so every added device gives a new set of samples, and the 3-sigma figure of 30 samples carries about 13 % of sampling error. In the final run the sigma at fsel 0 and 1 is 3.0 to 3.3 mV against 2.4 to 2.7 mV in the run after section 33, while fsel 2 and 3 stay at 2.4 to 2.7 mV. In every sample of the final run that was checked, `hold` sits near 10 mV and the buffer's `run` at vdd in the operating point, so no start circuit is active there. The row is missed at -40 C by 1.04 mV and stays in the pending list. Before these changes it had 1.6 mV of margin, which is less than the sampling error of its statistic, so the offset itself needs margin whatever the start circuits do.

## 38. R19

After a long power-down at the fast corner and 125 C the biquad's C1 node and output had leaked up to within about 50 mV of vdd, vg started from the side that turns the triode devices off, and the OTAs came up in an order that drove the filter far from its input. The wake-up now runs as follows.

In power-down and after release, each OTA ties its output to its non-inverting input, so OTA1 holds c1 at `dac` and OTA2 holds the output at c1. Both nodes sit at `refl` (0.8 V) in power-down and follow `dac` to 0.9 V after release. The fast path output is open while held. A current of 0.4 to 1.1 uA into `nb` from release brings the follower sinks up before the tails, and vg is held at vss in power-down, so the triode devices start on. `hold` starts to fall once `nb` is up, both roots carry current and, on the fast path, the fast flip conducts. An 85 fF capacitor then spreads its fall over 3 to 4 us. The start current fades as `hold` passes about 1.2 V, the fast path output closes at about 1 V, and the hold switch opens at about 0.6 V. The buffer keeps its output stage off for about 3 us after release with `first` tied to `mirror` (section 36). The idle bank plates need no holding, because c1 no longer moves far.

The table below gives the wake bench of the analog path, which is run outside the project. It contains the array with tap 16 held by static sources, the bias, the biquad at fsel 3 and the buffer into 20 kOhm and 100 pF to 0.9 V, with `refh` and `refl` through 100 Ohm, `pd` from a sky130_fd_sc_hd__buf_2 and 30 us of power-down before release, starting from the power-down operating point. The excursion is the largest deviation of `sine` from 0.9 V after release, and the settling time is the last time it is more than 5 mV from 0.9 V. All figures are schematic.

| Corner | Largest excursion | Settled within 5 mV | Hold opens | `sine` 40 us after release | Analog supply current in power-down |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | -14.1 mV at 1.3 us | 4.4 us | 9.2 us | 0.8995 V | 0.3 nA |
| slow, 1.62 V, -40 C | -20.5 mV at 1.5 us | 12.2 us | 11.1 us | 0.8973 V | 18 nA |
| fast, 1.98 V, 125 C | -12.0 mV at 6.6 us, +10.2 mV at 2.5 us | 8.8 us | 7.5 us | 0.9035 V | 13.6 nA |

Before the change the same bench read +693 mV at fast and +186 and -501 mV at tt, and `sine` had not settled 40 us after release at fast. The largest excursions now are the buffer's Miller droop of section 36 and, at fast, the closing of the fast path output. At slow the output steps by -4 mV when the hold opens at 11.1 us and reaches its final offset of -2.7 mV about 2 us later, before the first step of the token at 13.4 us. The whole-circuit top bench was not run with these changes.

The filter bench reads the figures below, all schematic.

| Corner | Peaking | fc200_hz | fc2k_hz | fc20k_hz | fc200k_hz | bank_leak_na |
|---|---|---|---|---|---|---|
| tt | 0.439 dB | 216.7 | 2295 | 25316 | 315.8 k | 0.0010 |
| slow | 0.279 dB | 241.1 | 2530 | 27940 | 346.3 k | 0.0010 |
| fast | 0.806 dB | 172.5 | 2141 | 23873 | 304.1 k | 0.0986 |

The buffer loop bench reads 66.5, 75.1 and 57.4 degrees of phase margin at tt, slow and fast (58 to 76 degrees in section 4). The output offset is in section 37.

This repair was first held out of the schematic, because with it the offset bench read -16.04 mV 3 sigma at -40 C (and -15.02 mV with an earlier state of it) against the 15 mV limit and -13.4 mV without it. It is in the schematic now, with the offset margin of section 50. The top bench at the fast corner with the repair and the earlier banks (32 us of power-down, release, 56 us of operation, 32 us of power-down again, one run of `signoff sim signoff/riesine.toml top --corner fast`) read 198.98 mV, 39.062 kHz, 19.4 degrees of lag, 40.3 us of wake-up, 157.8 uW and 0.271 and 0.284 uA of power-down current after the two entries, with 0 of 277 clocks differing from the RTL, in 4531 CPU-seconds. The output stayed at 0.9 V through the power-down and within about 10 mV of it after release, where the same bench had risen to 1.59 V and read 176.5 mV before the repair.

## 39. Array floorplan

`riesine_array` is drawn by `scripts/draw_array.tcl` from the kit's Magic generators and measures 355.2 um by 188.2 um (66 859 um²). `doc/riesine_array.png` shows it, as written by `scripts/plot_array.py` from the built GDS.

The 1000 string units (res_high_po, 5.73 um by 3.5 um) fill a 50 by 20 array at a pitch of 6.21 um by 8.18 um, every unit in the same orientation. A ring of 144 dummy units of the same size surrounds them, and every dummy pad is joined to `vss`, so LVS drops the dummies as shorted. The first 500 units climb the even rows and the last 500 come down the odd rows, and each row is a serpentine of 50 units with metal1 links between neighbouring pads. The two halves of the string therefore interleave row by row, and tap k lies next to tap 32 − k. The links from row to row run on metal3 tracks outside the dummy ring, with climbing links on the inner track and descending ones on the outer track.

Each tap drops on metal3 down a column gap of its own to its transmission gate in the switch row under the array. A tap whose natural gap is taken moves along its pad row on metal2 to the nearest free gap. The switch row contains, from the array down, a substrate strip on `vss`, the 33 nfets, the `dac` bus on metal2, the 33 pfets and an n-well strip tied to `vdd`. The power-down switch is two 48-finger pfet_01v8 devices at the lower left, in an n-well on `refh` with a well tap on each side.

The ports are labelled on metal at the cell's edges, as listed below.

| Port | Layer | Place |
|---|---|---|
| refh, refl | metal2 | left edge |
| pd | metal1 | bottom edge, left of the switch row |
| sel0 to sel32, seln0 to seln32 | metal3 | bottom edge, beside each gate |
| dac | metal2 | right edge |
| vdd, vss | metal1 | right edge |

For a linear gradient of 1 % of the unit value from the bottom row to the top row, the worst tap error computed from the placement (not simulated) is 0.072 % of span, against 0.132 % for the same string filled row after row. A gradient of 1 % along the rows gives 0.006 %. The taps bench does not model gradients, so these figures are not checked in CI.

## 40. Power-down switch too far from its well tap

The first drawing had one n-well tap strip, on the left side of the two 48-finger switch devices. Magic's full rules reported 42 LU.3 markers (P-diff more than 15 um from an N-tap) on the right-hand fingers, in `signoff run signoff/riesine_array.toml --only drc,lvs,pex` (a layout check, no corner). A second tap strip now runs down the right side of each device between its gate rails, tied to `refh` through the source bar, so no finger is more than about 12.3 um from a tap.

## 41. Redrawn layout painted over the previous one

After that change the same run reported `pd` and `refh` shorted in LVS. The drawing script's `load riesine_array` had read the earlier `riesine_array.mag` from `build/array`, and the new shapes were painted over the old ones, so the old gate rail of the switch touched the new well tap. The script now deletes its earlier outputs before it draws, and LVS then matched.

## 42. Tap error of the extracted array

`signoff run signoff/riesine_array.toml -j 2` gave SIGNOFF PASS with DRC (KLayout and Magic), LVS, capacitance extraction, the taps bench and the planted tap fault. The taps bench on the extracted array reads a worst tap error of −0.0545 % of span (3 sigma of 30 samples at tt, mean ± 3 sigma from −0.0545 % to +0.0425 %) against ±0.1 %. Through the models configuration, `signoff sim signoff/riesine.toml taps --corner tt` reads the same −0.0545 % from the extracted array, and with `--schematic` it reads −0.0573 % (mean ± 3 sigma from −0.0573 % to +0.0290 %), close to section 1. The extraction carries capacitance only, so wire resistance in the taps is not modelled. The extracted wiring on `dac` is 60 fF, within the 0.25 pF that the node may carry. The planted fault truncates the tap counts in the drawing script, which moves 16 of the 33 taps one unit along the string, and LVS refuses it.

## 43. Power-down current after both entries

The top bench at the fast corner again enters power-down from operation 56 us after release and holds it for 32 us, and it reads the supply over the last 2 us of both power-down phases (`ipd_first_ua`, `ipd_reentry_ua`). `ipd_ua` is the larger of the two. The phase adds about 14 CPU-minutes to the fast run (section 24), so `minutes` is now 130.

## 44. Simulator options against the top bench's cost

Before the logic-alone qualification of the bench clock was complete, three option sets were compared on a short top run at tt: 2 us of power-down and 8 us of operation after release, the 56 us bench with only `t_active` changed, and ngspice's `rusage all`. The runs shared the 8 cores with eight to twelve other runs.

| Options | CPU s | Time points | Rejected | Iterations | Load time (s) |
|---|---|---|---|---|---|
| `klu` (the bench as it is) | 366 | 4602 | 408 | 20662 | 264 |
| `klu method=gear` | 485 | 5666 | 703 | 27411 | 360 |
| `klu bypass=1` | 276 | 4508 | 385 | 18275 | 189 |
| `klu bypass=1 abstol=1e-11 vntol=1e-5` | 259 | 4523 | 387 | 17837 | 176 |

Each run compared 37 or 38 clocks with the RTL, all of them in the wait on tap 16, and read no difference. Gear costs a third more, as in the tool notes. Device bypass saves a quarter of the time here, mostly in the load of the logic's transistors, which is more than the 5 % of section 24 over a run of the logic alone. A bypass setting is not qualified until the logic-alone bench reads no error with it at every corner.

The logic-alone bench was then run at the three corners with `bypass=1` added (92 us, 457 clocks each), and read 0 token and 0 count errors at each, with the same rail dips as without it. Its analysis time was 3847, 4156 and 3820 s at tt, slow and fast against 4036, 4940 and 3870 s without bypass, so over the logic alone it saves about 5 % (the slow runs shared the cores differently). Both benches were then run with `bypass=1`. In the clean-clone CI run of commit 4a19b2f the top bench with bypass lost a state at the fast corner: at the clock of 86.25 us, 1.7 us before the re-entry into power-down, `sel8` sat between the logic levels, and from then on the token ran one step behind the RTL (9 of 277 clocks differ, read with the post script of section 52). The runs without bypass had read 0 of 277 at that corner twice, so bypass, qualified on the logic alone, is not exact in the whole circuit, and it is removed from both benches. The same CI run took 55.5 and 64.0 CPU-minutes at tt and slow with bypass, and 78.0 at fast.

## 45. Cutoff settings off their names on one shared bank

With the fixed 1 pF and 0.5 pF, one 9 pF and 4.5 pF bank for fsel 0 to 2 and a 3 pF and 1.5 pF bank for fsel 3, the filter bench read the 20 kHz setting at 25.3 kHz at tt and 27.9 kHz at slow, the 2 kHz setting at 2530 Hz at slow and the 200 kHz setting at 304 to 346 kHz over the three corners (schematic). The three divided paths miss their nominal gm by different factors, so at tt the 200 Hz, 2 kHz and 20 kHz settings read 8 %, 15 % and 27 % high on the same capacitance, and no single bank size centres all three. The banks now nest. fsel 3 runs on the fixed plates alone, and the lower settings add a large bank (fsel 0 to 2), a middle bank (fsel 1 and 2) and a small bank (fsel 0 and 2). Every c1 bank is two copies of its c2 plate, so C1 = 2 C2 holds in every setting, and the fixed c2 plate is 0.1 pF short of half the fixed c1 plates for the parasitics of `out`. The MIM area grows by 3 % (9882 against 9594 um² of plate).

The capacitance in each setting is given below (drawn MIM, c2 is half of c1 less 0.1 pF).

| fsel | Banks on | C1 |
|---|---|---|
| 0 | fixed, large, small | 10.50 pF |
| 1 | fixed, large, middle | 11.80 pF |
| 2 | fixed, large, middle, small | 13.38 pF |
| 3 | fixed | 5.67 pF |

## 46. fsel 3 peaking without the bank switch resistance

The first nested bank put the 200 kHz setting on 6.8 pF and 3.3 pF of fixed plates. Its cutoff fell from 317 kHz to 179 kHz, but its peaking rose from 0.46 dB to 0.77 dB (filter deck with per-setting figures, tt). In the old bank 3 pF of the 4 pF on c1 sat behind a 0.42/8 um switch, and the phase lead of that resistance near the cutoff hid part of the OTA excess phase. Each fixed plate now returns to vss through its own res_high_po resistor. With 30 kOhm the fsel 3 peaking read 0.83 dB at fast, and with 45 kOhm it reads 0.58 dB (the same deck, fast). The resistor adds a zero to each integrator as well as damping, so the lag at 39 kHz stays where the capacitance puts it (22.19 degrees at fast with either resistor).

## 47. Two idle banks per node at fsel 0

The next state had a middle bank for fsel 1 and 2 and a top bank for fsel 2 alone, so two banks per node floated at fsel 0. The 200 Hz setting then read 154.1 Hz at fast against 205.8 Hz at tt (filter bench), 6 % below the 164.2 Hz that the old bank gave when scaled by the same capacitance (filter deck, fast). A floating bottom plate returns to vss through the junction and channel of its off switch, a few nS at 125 C, which is close to the admittance of a 1 pF to 3 pF bank at 100 to 200 Hz, so part of the idle capacitance still loads the 8.9 nS integrators and the passband droops below the cutoff. Two switches in series in place of each of those switches moved the figure only to 155.4 Hz. The small bank now follows fsel0 low, so at fsel 0 one bank per node floats, as in the old bank, and the setting reads 164.1 Hz at fast.

## 48. Cutoff settings with the buffer as the filter load

The filter bench now loads each biquad with the output buffer (its own 2 uA bias, the electrode load of 20 kOhm and 100 pF to 0.9 V) and the 20 fF wire estimate of the top level, in place of 50 fF, and reads the response at the biquad output. With the old banks this moved the 200 kHz setting from 315.8 kHz to 317.0 kHz and the peaking from 0.439 dB to 0.463 dB at tt, and left the other settings within 0.1 %.

The filter bench reads the figures below with the nested banks, all schematic. The 25 % window of each setting is 150 to 250 Hz, 1.5 to 2.5 kHz, 15 to 25 kHz and 150 to 250 kHz.

| Corner | Peaking | fc200_hz | fc2k_hz | fc20k_hz | fc200k_hz | bank_leak_na |
|---|---|---|---|---|---|---|
| tt | 0.242 dB | 205.9 | 1910 | 19092 | 192.3 k | 0.0010 |
| slow | 0.118 dB | 228.8 | 2106 | 21180 | 199.9 k | 0.0010 |
| fast | 0.550 dB | 164.1 | 1782 | 17975 | 190.7 k | 0.0986 |

The margins to the window over the three corners are 9.4 % and 9.3 % (200 Hz, low and high side), 18.8 % and 18.7 % (2 kHz), 19.8 % and 18.0 % (20 kHz) and 27.1 % and 25.1 % (200 kHz). The 200 Hz setting spreads the most, because its fast corner carries the leakage of the idle banks (section above).

The lower 200 kHz setting adds lag at 39.06 kHz. The filter deck, run with the old and the nested banks and the buffer load, reads the phase of the fsel 3 biquad output at 39.0625 kHz as given below (schematic). The last top bench readings of `cosine_lag` plus this change give an estimate of the new lag. The top bench was not run with the nested banks.

| Corner | Old banks | Nested banks | Change | `cosine_lag` before | Estimate |
|---|---|---|---|---|---|
| tt | 14.66 deg | 20.85 deg | +6.2 deg | 18.3 deg | 24.5 deg |
| slow | 13.47 deg | 19.14 deg | +5.7 deg | 17.3 deg | 23.0 deg |
| fast | 15.75 deg | 22.47 deg | +6.7 deg | 23.7 deg | 30.4 deg |

The estimate stays inside the specification's 8 to 35 degrees, with 4.6 degrees of margin at fast.

## 49. Block benches at the corner crossings

`make crossings` runs the taps, offset, filter, buffer_loop and logic-alone benches of `benches/crossings.toml` at six crossings of the specification's ranges, with the nominal sample of each mismatch row and 20 us of operation in the logic-alone bench. The run below was made on the schematic with the string array, the nested filter banks, the filter start from power-down and device bypass, before the larger buffer input pair and the cascoded 889 nS dividers. Process, supply and temperature of each crossing are given in its name's table.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | nominal |
| ff_hot_low | ff | 1.62 V | 125 C | nominal |
| ss_hot_low | ss | 1.62 V | 125 C | nominal |
| ff_cold_high | ff | 1.98 V | -40 C | nominal |
| ss_passives_low | ss | 1.62 V | -40 C | low |
| ff_passives_high | ff | 1.98 V | 125 C | high |

The figures are listed below (`build/signoff/crossings.log`).

| Crossing | Phase margin | Peaking | fc200_hz | fc2k_hz | fc20k_hz | fc200k_hz | Tap error | Offset | Logic errors in 97 clocks |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 69.8 deg | 0.33 dB | 257.9 | 2398 | 24313 | 239.0 k | -0.043 % | -3.52 mV | 0 |
| ff_hot_low | 64.3 deg | 0.29 dB | 142.5 | 1522 | 15337 | 158.0 k | -0.012 % | -0.85 mV | 0 |
| ss_hot_low | 64.8 deg | 0.43 dB | 157.5 | 1669 | 16814 | 176.3 k | -0.014 % | +2.26 mV | 0 |
| ff_cold_high | 69.2 deg | 0.13 dB | 236.4 | 2189 | 21775 | 209.5 k | -0.017 % | +1.81 mV | 0 |
| ss_passives_low | 62.5 deg | 0.77 dB | 293.4 | 2759 | 28258 | 287.4 k | -0.050 % | -3.53 mV | 0 |
| ff_passives_high | 71.4 deg | 0.10 dB | 128.5 | 1365 | 13610 | 135.0 k | -0.012 % | +3.54 mV | 8 token, 16 count |

`buffer_stability` and `filter_stability` hold at every crossing, and the systematic tap error and offset stay far inside their rows. The cutoffs follow gm over C, so the crossings that move the transistors and the capacitors apart spread them beyond 25 % of their names. The 200 Hz setting (the stretch row `cutoff_200hz`) leaves the window at ss_cold, ff_hot_low, ss_passives_low and ff_passives_high, and every setting leaves it at ss_passives_low and ff_passives_high. Holding the cutoffs there needs a trim or a bias that tracks the capacitors, which the macro does not have. The case is listed in `signoff/pending`.

At ff_passives_high the logic-alone bench lost one toggle of `count_0` at clock 81 (18.7 us), so from then on every step of the token came one clock later than in the RTL. The other five crossings counted right over their 97 clocks. A rerun of that crossing without device bypass lost the same toggle at the same clock, so bypass is not the cause. The waveform shows `count_0` rise from 0 to 1.67 V in one 0.7 ns step across the falling edge of the clock at 18.751 us, with no rising edge near it. A flip-flop output that moves on the falling edge is a simulation artefact of the kind in the tool notes (section 4.1): the bench clock puts its dense time points only through and after each rising edge, and at this crossing the falling edge, where the master latch opens, was crossed in one step. The setting needs dense time points through the falling edge as well, and must then be qualified again at the three corners and at this crossing. That is not done yet, and the case is listed in `signoff/pending`.

## 50. Output offset with margin, start repair kept

**Where the variance sits.** A linear mismatch analysis of the offset deck was used to find which devices carry the offset. Each MOSFET of riesine_ota, riesine_buffer and riesine_bias gets a 1 Ohm resistor in series with its gate, and mismatch is switched off. A noise analysis at 1 mHz then gives |d sine / d Vth| for every device. Multiplied by the kit's Pelgrom coefficients (3.36, 5.46, 5.86, 10.89 and 5.5 mV um for nfet, nfet lvt, pfet, pfet lvt and pfet hvt), this gives each device's share of the output sigma. A Gaussian model of the bench's figure (worst of the four settings, then 3 sigma about the mean over samples) built from these shares and the deck's systematic offsets predicted 15.2, 12.7 and 13.7 mV at -40, 27 and 125 C for the netlist of section 38. The bench read -16.04, -13.17 and +13.00 mV, and the model's 2.7 to 3.2 mV per setting matches the bench's 2.5 to 3.3 mV, so the model can be trusted. It splits the sigma of one setting (tt, -40 C) as follows:

| Part | Sigma | Largest items |
|---|---|---|
| buffer | 1.58 mV | input pair 1.41, load mirror 0.71 |
| OTA1 front end, shared by all settings | 1.79 mV | pair xm 1.23, followers 0.86, roots 0.70, tails 0.56, follower sinks 0.35 |
| OTA1 path of the setting | 1.3 to 1.9 mV | flips and composites of that path |
| OTA2, bias, string | under 0.03 mV | |

The systematic offsets mattered as much as the random ones. At -40 C they were +1.65, -1.77, -1.06 and -1.86 mV at fsel 0 to 3. With them set to zero, the model gives 12.2 mV instead of 15.2 at -40 C. They come from drain-voltage differences between the two sides of the mirrors. The pfet flip diodes sit at vdd minus their source-gate voltage (q89 at 0.68, 0.80 and 0.98 V at -40, 27 and 125 C; q889 about the same; qf at 0.61, 0.71 and 0.86 V), while out sits at 0.9 V. The 8.9 nS flip drain q8x sits at 1.18, 1.03 and 0.83 V. In weak inversion the kit's 10/20 pfet and 4/10 nfet units change their current by about 9 % per volt of drain voltage. At fsel 1 and -40 C the flip ran 1.2 % low and the n composites 0.45 % low, which gave -1.93 mV. At fsel 3 the composite that sinks from qf ran 2.3 % low against the one on kfn (0.87 V). Pfet units of 8 um or wider fall in the kit's wide bin, where this is worse: 8/10 units in the 889 nS flip gave -5.7 mV at -40 C.

**Changes.**

- Buffer: the input pair is now a plain 60/2 nfet (it was a 20/1.5 lvt), and the load mirror is 60/5 lvt (it was 48/4), at the same density as xout. The buffer's share falls from 1.58 to 0.68 mV.
- 89 nS path (fsel 1): each side of the flip has a 5/4 lvt device on top of the 10/20 pair (xq89dt, xq89ot). This makes each side a self-cascode, so the pair keeps about 0.45 V across it wherever q89 and out sit. The n composites have an lvt top unit over nine plain units (ten units, so the ratio stays at 1/90). With nine units and the lvt top the cutoff rose from 2295 to 2584 Hz.
- 889 nS path (fsel 2): 20/0.5 lvt cascodes with their gates on nb (xcas889a, xcas889b) hold both composite drains at 0.13 to 0.17 V.
- 8.9 nS path (fsel 0): each side of the flip is an lvt top unit over six 5/20 units. The first-stage composites are two strings of 18 units (four times the area at the same ratio). The second stage is built of 4/20 units, with 3.58 um outputs to hold the gain. The flip output units are 0.55 % wider, which centres the offset.
- Fast path (fsel 3): the output units are 4.082 um instead of 4.06, which centres its drift.

These trials failed:

- Plain cascodes on the 89 nS path, with the pfet gates on ib and the nfet gates on nb, gave +9.8 mV at fsel 0 and 125 C (-24.5 mV in lvt). Those cascodes stay on while the path is off, so the junction leakage of the off stacks flowed through them into out. The self-cascodes turn off with their path. Their width sets the leakage balance on out: 2, 5 and 10 um gave -1.29, +0.37 and +2.55 mV at fsel 0 and 125 C.
- Cascodes on the fast path (40/0.5 lvt on nb) removed its drift (+0.49, +0.81 and +1.10 mV after a trim) but raised its peaking at fast from 0.80 to 1.27 dB. Their source pole sits in both OTAs. lvt self-cascode tops gave 1.05 dB (10/0.5); 1.00 dB with 9 % less gain (4/0.5); and 24 % less gain (2/0.5).
- A wider front end raised the fast-corner peaking at fsel 3 to 1.35 dB (followers 40/4) and 2.39 dB (pair xm 80/4). A plain pfet pair puts s1 at 1.59 V on a 1.62 V supply at ss.
- A doubled 889 nS flip raised the fsel 2 peaking from 0.08 to 0.17 dB and its cutoff by 4.7 %. A four-unit 89 nS flip gave 0.78 dB of peaking at fsel 1 and 21 % more cutoff. Six strings in the 8.9 nS second stage gave +1.0 mV at fsel 1 and 125 C, from the junctions of the extra strings that leak into out while the path is off.

**Results, final netlist.** The deck's systematic offsets (sine minus the string midpoint, no mismatch) are:

| Setting | -40 C | 27 C | 125 C |
|---|---|---|---|
| fsel 0 | -0.54 mV (was +1.65) | -0.58 (+0.97) | -0.32 (+1.18) |
| fsel 1 | +0.09 (-1.77) | +0.14 (-0.67) | -0.12 (+0.85) |
| fsel 2 | -0.31 (-1.06) | -0.08 (-0.40) | +0.25 (+0.54) |
| fsel 3 | -1.53 (-1.86) | -0.06 (-0.45) | +1.70 (+1.36) |

The offset bench (`signoff sim signoff/riesine.toml offset --corner tt -j 1`, 30 samples at each temperature, bench unchanged) reads:

| Netlist | -40 C | 27 C | 125 C | Sigma per setting at -40 C (fsel 0 to 3) |
|---|---|---|---|---|
| section 38 (start repair) | -16.04 mV | -13.17 mV | +13.00 mV | 3.12, 3.07, 2.54, 2.52 mV |
| final | -11.59 mV | -9.97 mV | +10.28 mV | 1.74, 2.05, 2.08, 2.54 mV |
| final, model expectation | 11.8 mV | 10.7 mV | 11.9 mV | 2.35, 2.33, 2.52, 2.49 mV |

The model's spread of a 30-sample figure is about ±1.3 mV (10 % to 90 %), so the bench reading sits at the low end of it. The expectation of 11.9 mV leaves about 3 mV against the limit. The largest remaining items are the OTA front end (1.79 mV) and the fast path's drift from -1.5 to +1.7 mV over temperature. Neither can change without raising the fsel 3 peaking, which is the tight row.

Other benches, final netlist (schematic):

| Corner | buffer_loop phase margin | Filter peaking per setting (fsel 0/1/2/3) | fc200_hz | fc2k_hz | fc20k_hz | fc200k_hz | filter ipd_na |
|---|---|---|---|---|---|---|---|
| tt | 59.7 deg (was 66.5) | 0.04 / 0.16 / 0.08 / 0.45 dB | 221.7 (216.7) | 2313 (2295) | 25248 (25316) | 317.4 k (315.8 k) | 0.21 |
| slow | 66.6 deg (75.1) | 0.05 / 0.17 / 0.06 / 0.28 dB | 243.8 (241.1) | 2578 (2530) | 27872 (27940) | 348.1 k (346.3 k) | 0.16 |
| fast | 51.4 deg (57.4) | 0 / 0.12 / 0.10 / 0.82 dB | 180.7 (172.5) | 2136 (2141) | 23834 (23873) | 305.5 k (304.1 k) | 7.74 (6.80) |

The 40 % larger buffer load mirror costs the phase margin: the new input pair with the old loads gave 63.4, 69.9 and 55.4 degrees, and a 48/2 pair with 72/6 loads gave 48.5 degrees at fast. The fsel 0 cutoff is 2.3 % higher at tt and 4.7 % higher at fast, because longer units divide slightly differently, and it stays inside the 150 to 250 Hz of cutoff_200hz at every corner (243.8 Hz at slow). The 889 nS transconductance of the lone OTA reads 961 nS against 982 at tt (gm08_ns), while the biquad's 20 kHz cutoff moved by -0.3 %. The filter bench still loads the biquad with 50 fF. The buffer's input gate area is now 120 um2 of plain nfet against 30 um2 of lvt, so a filter bench loaded with the buffer will read slightly different cutoffs.

## 51. Wake bench of the analog path

`benches/wake.sp` is the bench of sections 25 to 38, rebuilt after its first version was lost. It holds the array with tap 16 selected by static sources through sky130_fd_sc_hd__buf_1 cells on every select line, the bias, the biquad at fsel 3 (both selects high through buf_1 cells) and the buffer into 20 kOhm parallel 100 pF to 0.9 V. `refh` and `refl` come through 100 Ohm, and `pd` comes from a sky130_fd_sc_hd__buf_2. The run starts from the power-down operating point, holds pd for 30 us and runs 40 us after release. `vdd` feeds the analog path alone, while the kit cells and the 1 uA bias current run from a separate bench supply. The bench prints `wake_excursion_mv` (the largest deviation of `sine` from 0.9 V after release, signed), `wake_settle_us` (the last time after release that `sine` is more than 5 mV from 0.9 V), `pd_current_na` (the supply current of the analog path over the last 2 us of power-down) and `end_offset_mv` (sine minus 0.9 V at the end of the run). The control language has no max() or min(), so the bench uses vecmax() and vecmin(). The bench judges no row, so it stays out of signoff/riesine.toml. `benches/wake.toml` carries the corners of signoff/riesine.limits.toml and no goals:

    signoff sim benches/wake.toml wake --corner CORNER -j 1 --out DIR

One corner takes about a minute. On the netlist of section 38, the bench reproduces the table of that section:

| Corner | Netlist | wake_excursion_mv | wake_settle_us | pd_current_na | end_offset_mv |
|---|---|---|---|---|---|
| tt | section 38 | -14.08 | 4.35 | 0.31 | -0.45 |
| tt | final | -14.34 | 4.41 | 0.30 | -0.06 |
| slow | section 38 | -20.52 | 12.21 | 18.2 | -2.70 |
| slow | final | -20.55 | 11.97 | 18.2 | -2.31 |
| fast | section 38 | -12.66 | 8.66 | 13.6 | +3.54 |
| fast | final | -12.34 | 9.39 | 16.2 | +3.82 |

The extra 2.6 nA at fast and 125 C comes with the new devices; which of them leaks it was not traced. All figures are schematic. The whole-circuit top bench has not been run with these changes.

## 52. Release edge counted on the written waveform

The clean-clone CI run of commit 4a19b2f failed its top bench at the slow corner with 108 of 278 clocks differing from the RTL, every step of the token one clock later than the reference from the first step on. The top bench writes its waveforms on a 10 ns grid (`linearize`), and there the release of `hold`, which the release flip-flops drive just after a rising clock edge, crossed half of vdd 1.2 ps before that edge's own crossing, so the post script took the releasing edge as the first counting edge. `riesine_tools/token.py` now counts only the edges more than a quarter period after the release, and a test plants a release 0.1 ns before its edge. Read again with the mended script, that run's slow folder gives 0 differing clocks of 277, 39.054 kHz, 202.8 mV, 22.9 degrees and 40.5 us. The logic-alone bench writes the simulator's own time points and is not affected.

## 53. Bench clock with dense time points through the falling edge

Section 49 left a lost `count_0` toggle at ff_passives_high, in one 0.7 ns step across a falling clock edge, where the flip-flops' master latches open and the bench clock put no time point of its own. `benches/bench_clock.spice` now has two more tick sources into 1 GOhm: a time point every 0.25 ns through each 1 ns fall and every 0.5 ns up to 3 ns after the fall starts (eight more time points per clock). The top bench and the logic-alone bench both take it, so the setting is qualified again with `make -j3 logic-qualify` (92 us at tt, slow and fast) and with the logic-alone bench of `make crossings` at the six crossings (20 us, section 56).

| Corner | Clocks | token_errors | count_errors | rail_dip_mv | CPU s (rising edges alone) | Time points |
|---|---|---|---|---|---|---|
| tt | 457 | 0 | 0 | 90.5 | 4509 (4036) | 61800 |
| slow | 457 | 0 | 0 | 69.5 | 5150 (4940) | 63498 |
| fast | 457 | 0 | 0 | 132.8 | 4171 (3870) | 61584 |

The three runs shared the 8 cores with three to six other runs, and the slow run its last 22 minutes with a clean-clone CI run as well. The setting with points through both edges is qualified at the three corners and the six crossings.

## 54. Frequency from a sine fit

The top bench's sine is not periodic to better than about a millivolt: in the clean-clone CI run of commit 4a19b2f, `sine` one period apart (25.6 us, where the `dac` staircase repeats within 0.06 mV) differed by -0.9 to +0.9 mV between 20 and 60 us after release at tt, slow and fast. That is the size of ngspice's default relative tolerance (1e-3, which the bench keeps) on a 0.9 V node; the cause was not traced further. At the midline the sine moves 24.5 mV per microsecond, so a millivolt moves a crossing by about 40 ns, and the frequency from two downward crossings one period apart read 39.111, 39.054 and 39.018 kHz at tt, slow and fast for a staircase of exactly 39.0625 kHz. The tt figure came 14 Hz from the 39.125 kHz limit of `sine_frequency` by the measurement's own error.

`riesine_tools/measure.py` now fits the sine over the settled span, from the first downward crossing of the settled period to the re-entry into power-down or the end of the run (1.14 periods at tt), with the four-parameter fit of IEEE Std 1057 (offset, cosine and sine amplitudes, frequency) and its second and third harmonics at multiples of the same frequency, started from the two-crossing figure. `top_post.py` prints the fit as `freq_khz` and the two-crossing figure as `crossing_freq_khz`. Read again from the folders of that CI run, the fit gives 39.053, 39.064 and 39.063 kHz. A first version without the harmonics was pulled 18 Hz by a third harmonic 40 dB down over 1.14 periods, and a version with a linear drift term read 39.26 and 38.73 kHz at tt and fast, because over little more than one period a drift trades against the frequency; both were dropped. A version with harmonics fits a sine as the second harmonic of half its frequency when started there, so the fit refuses a result whose fundamental is not its largest term. The tests read a noisy sine with a harmonic back within 10 Hz and a doubled frequency as doubled, show the fit's spread over 20 seeds of wandering 0.5 mV noise below three quarters of the two-crossing figure's, and refuse a short span, a flat or garbled signal and a guess far off.

## 55. Model bins with invalid parameters at ss

The wake bench at the crossings (section 56) read 651.8 nA of power-down current at ss, 1.62 V, 125 C against 16 nA at ff and the same supply and temperature. An operating point of that deck with every device's current printed put 641 nA in `xpdp` of the buffer (pfet_01v8_hvt 0.42/0.5, gate at its source) and the same in the nfet it drives. The same device alone, at ss and 125 C with the gate at the source, read 0.66 uA with signoff's `ng_nomodcheck` and about 2 pA at 0.55/0.5 and 0.42/1; without `ng_nomodcheck`, ngspice refuses its ss model bin as fatal (negative Dsub, Pclm not positive). signoff skips the model checks, so the bin ran with those parameters. A sweep of every MOSFET geometry of `spice/` at tt, ss and ff and -40, 27 and 125 C with the checks on found one more, pfet_01v8 1/20 at ss (Pclm negative), the hold detector's tail copy in the OTA.

`xpdp` is now 0.55/0.5 and the tail copy 0.9/18 (the same W/L). With them, the wake bench reads 10.7 nA at ss, 1.62 V, 125 C and 0.24 nA at ss, 1.62 V, -40 C (18.2 nA before, the slow figure of section 51 included). At the three corners of `benches/wake.toml`, with the C2 trim of section 56 as well, it reads -14.3, -20.4 and -9.2 mV of excursion, 4.35, 9.72 and 6.66 us to settle and 0.31, 0.24 and 16.2 nA at tt, slow and fast. `scripts/check_model_bins.py` runs the sweep on every netlist of `spice/` in `make test` and fails on any fatal model; `tests/cases/model_bins_bad.spice` holds the two old geometries and a clean one, and the test run at 27 C must name the two at ss and at no other process corner. ngspice runs the deck's closing `echo` even after an aborted analysis, so the script also fails a run whose log says fatal or aborted without naming a device, and a MOSFET line whose w and l it can't read. The hold detector's tail copy carries 16.0 nA at tt at 0.9/18 against 15.2 nA at 1/20 (operating point of the wake deck with pd low).

## 56. Block benches at the crossings on the final schematic

`make crossings` was run again on the final schematic (the offset margin of section 50) with the bench clock of section 53 and the wake bench added to `benches/crossings.toml`. The taps, offset, buffer_loop and logic-alone figures below come from that run (`build/signoff/crossings.log`), before the changes of section 55 and the C2 trim below. The filter figures come from `signoff sim benches/crossings.toml filter --corner ... --samples 0` after the trim, and the wake figures from the same command for the wake bench after the changes of section 55. All figures are schematic.

| Crossing | Phase margin | Peaking (fsel 3) | fc200_hz | fc2k_hz | fc20k_hz | fc200k_hz | Tap error | Offset | Logic errors in 97 clocks | Wake excursion, settle, pd current |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 61.9 deg | 0.38 dB | 261.9 | 2441 | 24145 | 244.2 k | -0.043 % | -2.31 mV | 0 | -20.9 mV, 9.6 us, 0.24 nA |
| ff_hot_low | 58.3 deg | 0.32 dB | 148.4 | 1529 | 15263 | 160.8 k | -0.012 % | -1.89 mV | 0 | -17.4 mV, 6.9 us, 16.0 nA |
| ss_hot_low | 58.9 deg | 0.47 dB | 164.4 | 1676 | 16760 | 179.7 k | -0.014 % | -1.65 mV | 0 | -17.6 mV, 7.3 us, 10.7 nA |
| ff_cold_high | 61.2 deg | 0.15 dB | 237.5 | 2195 | 21467 | 213.7 k | -0.017 % | -0.41 mV | 0 | -15.4 mV, 8.7 us, 0.35 nA |
| ss_passives_low | 54.9 deg | 0.87 dB | 300.6 | 2811 | 28088 | 292.6 k | -0.050 % | -2.32 mV | 0 | -24.8 mV, 9.4 us, 0.24 nA |
| ff_passives_high | 65.5 deg | 0.10 dB | 132.9 | 1358 | 13492 | 137.4 k | -0.012 % | +3.83 mV | 0 | -9.5 mV, 10.9 us, 16.2 nA |

With the new bench clock the logic-alone bench counted right at all six crossings, ff_passives_high included, at 875 to 1076 CPU-seconds for 20 us (13100 to 13856 time points) against 655 to 885 s (9750 to 10730) with the rising edges alone, so the falling-edge points cost about a quarter more.

Before the trim, the filter bench read 1.011 dB of peaking at fsel 3 at ss_passives_low, over the 1.0 dB of `filter_stability`; the larger buffer pair and the cascoded dividers of section 50 had raised it from 0.77 dB. The fsel 3 peaking comes from the OTAs' excess phase, and at ss with passives low the 45 kOhm plate resistors, whose lead hides part of it, are low. The fixed C2 plate is now 5 % smaller (35.9 um square for 36.83), which lowers the designed Q of the 200 kHz setting by about 2.5 % and of the others, where the plate is part of a larger C2, by less. On the ss_passives_low filter deck a 3 % smaller plate read 0.929 dB and a 5 % smaller one 0.875 dB. The trim moved the fsel 3 peaking at the three corners to 0.27, 0.13 and 0.62 dB (0.36, 0.20 and 0.74 dB before) and the cutoffs by up to 2 % (`signoff sim signoff/riesine.toml filter --corner tt,slow,fast`):

| Corner | Peaking per setting (fsel 0/1/2/3) | fc200_hz | fc2k_hz | fc20k_hz | fc200k_hz |
|---|---|---|---|---|---|
| tt | 0.04 / 0.13 / 0.13 / 0.27 dB | 210.0 | 1921 | 18938 | 196.0 k |
| slow | 0.05 / 0.13 / 0.13 / 0.13 dB | 230.5 | 2142 | 21004 | 204.3 k |
| fast | 0 / 0.09 / 0.16 / 0.62 dB | 171.5 | 1774 | 17847 | 193.7 k |

`buffer_stability` and `filter_stability` now hold at every crossing. The cutoffs still leave 25 % of their names at the two passives crossings (every setting) and the 200 Hz setting also at ss_cold and ff_hot_low, as in section 49, and stay listed in `signoff/pending`. The wake bench settles within 11 us and stays within 25 mV of 0.9 V at every crossing.

## 57. Clean-clone CI run of commit d06830a

`.ci/run` on a clean clone of commit d06830a (empty HOME, CI=true, 8 cores) passed in 82 minutes: 69 tests, the logic tests, the build from source, `signoff run signoff/riesine.toml` SIGNOFF OPEN with every transistor row met and only the model and flow rows open, and `signoff run signoff/riesine_array.toml` SIGNOFF PASS. The top bench:

| Corner | freq_khz (fit / two crossings) | vpp_mv | lag_deg | wake_us | Other | Clocks differing | CPU s | Time points |
|---|---|---|---|---|---|---|---|---|
| tt | 39.062 / 39.0625 | 200.31 | 24.40 | 40.68 | 136.3 uW | 0 of 277 | 3497 | 37345 |
| slow | 39.062 / 39.0624 | 200.79 | 22.93 | 40.55 | | 0 of 277 | 4036 | |
| fast | 39.062 / 39.063 | 201.02 | 25.94 | 40.78 | 0.2736 / 0.2867 uA | 0 of 277 | 4707 | |

With the falling-edge clock points the top run took less CPU time than the runs without them (60.5 at tt and 77.2 at slow, design notes 44 and R15), although the logic alone took about a quarter more; the runs shared the cores differently, and the cause was not looked into. The waveforms (`riesine_tools.plot_top` on the three folders) were looked at. At fast the output held 0.9 V through the 32 us of power-down, moved by about 10 mV between release and 39 us, and swung from 0.80 to 1.00 V from the walk's start at about 45 us, with the cosine toggling at about 51, 64 and 77 us; at the re-entry (88 us) it followed the `dac` down to about 0.84 V and returned to 0.9 V as the buffer output opened, and the logic rail fell to 0.4 V within about 8 us and 0.2 V by the end. The supply current spiked to about 500 uA at release, ran at 80 to 120 uA with clock ripple in operation and near zero in both power-down phases. tt and slow looked alike after their 2 us power-down, with a dip of the output to about 0.885 V and 0.88 V in the first microseconds after release.

The offset row read +12.05 mV 3 sigma at 125 C (+11.04 at -40 C and +11.02 at 27 C; the 30 readings of each sample's worst setting average +0.55, +1.17 and +2.09 mV with sigma 3.3 to 3.5 mV), against -11.59, -9.97 and +10.28 mV in the offset runs of section 50. The changes of sections 55 and 56 do not cause the difference: two runs of the offset bench with the old hold-detector tail copy and with the old power-down inverter read the first 24 samples at -40 C equal to the CI run's within 1e-5 mV, and the clean-clone CI run of commit 4a19b2f, before those changes, read all 90 samples equal to this run's within 1e-3 mV. Nor is the extracted array: the same bench with the schematic array (`signoff/riesine.toml` without the array's layout key, in a scratch copy) read +12.08 mV at 125 C, its six 3-sigma values from -11.35 to +12.08 mV. So the netlist or bench of the runs in section 50 differed from the merged schematic that CI runs; which difference moves the readings by about 1.5 to 2 mV was not traced. The row holds with 2.95 mV to spare.

## 58. Analog path bench and the settled period

The top bench stops 56 us after release, so it cannot show that the period it reads as settled (about 27 to 53 us after release) really is. `benches/analog_path.sp` runs the analog path of the wake bench (extracted array, bias, biquad at fsel 3, buffer into 20 kOhm parallel 100 pF, references through 100 Ohm, 1 uA bias) with its 33 select lines and their complements in the RTL's own sequence at div 0. `scripts/gen_select_sequence.py` runs `rtl/riesine_logic.sv` through the Icarus reference of the top bench for 700 clocks and writes `benches/select_sequence.spice`, one PWL source for each select line into a sky130_fd_sc_hd__buf_1 (sel) and a sky130_fd_sc_hd__inv_1 (seln) on the bench supply. Each change starts 0.5 ns after the rising edge at which the macro's logic makes it, 450 ns plus 200 ns per clock after release, because the release flip-flops drop hold at the third rising edge. `make select-check` (part of `make all`) regenerates the file and compares it with the committed one. Power-down lasts 32 us at the fast corner and 2 us elsewhere, as in the top bench, and operation runs 136 us after release.

`riesine_tools/analog_path_post.py` finds the settled period as the top post script does and compares its peak-to-peak with that of the last whole period of the run, at least three periods later; the row `reference_settled` holds the difference within 0.5 %. On the netlists before sections 59 and 60 (run outside `signoff/riesine.toml` with the same deck) it read +0.0005, +0.0007 and +0.0001 % at tt, slow and fast (200.235 against 200.234 mV at tt) in 459 to 510 CPU-seconds, about 7000 time points. The figures on the final netlists are in the README, from its named CI run.

## 59. Every cutoff setting from power-down

Released from power-down at fsel 0, 1 or 2, the output fell far below the held tap: -117 mV at fsel 2 and -207 mV at fsel 1 at tt (wake bench, tap 16 held, schematic, measured from the held tap's level), and fsel 0 collapsed to 0.2 to 0.8 V. Each path's output flip is parked at a rail in power-down and slews to its working level on its own divided current (about 1 V in 7 us at 156 nA for the 889 nS flip `q889`, in 120 us at 14 nA for the 89 nS flip `q89`), while the start hold waited only for the roots and the fast path's flip, so it opened about 9 us after release with the sourcing side of the slow paths still dead.

The repair has three parts, each found by the wake bench at tt with the internal nodes saved.
- The hold now also waits for the selected slow path. A node `slowok` is pulled up by small PMOS copies of `q889` and of the 8.9 nS path's `d2b` against a sink of a few nA from `nb`; the idle flips sit at vdd, so only the selected copy counts. A fixed sink against the 89 nS flip's copy (first 2/10, then 0.5/10, then four 0.42/10 in series) opened the hold early at slow and never at fast, so that path has its own node `ok89`: an exact copy of the flip's output side against the composite that feeds the flip with twice its units. Both nodes switch a device of the hold's detector chain, bypassed at fsel 3.
- With the hold longer at fsel 2, the 889 nS path's flip lag pulled `dac` down 22 mV through the hold switch and the tap resistance while held. Its output switches now wait for the hold as the fast path's do.
- The buffer started about 3 us after release while the filter nodes and `dac` were still charging from `refl` through the tap, 14 to 26 mV low depending on the banks. The buffer's start delay now begins when the output OTA's hold opens (`ready`, a new pin of the OTA, the biquad and the buffer). Until then the output is high impedance and the electrode rests on its own 0.9 V bias. What remains is the step of the Miller capacitors when the buffer's first stage starts, -14.3 mV at tt and -20.4 mV at slow at every setting.
- The first PMOS copy of `q889`, 1/6.5, failed the model-bin check of `make test` (its ss bin is fatal at -40 C), so it is one 4/10 unit of the flip itself, which fires earlier; the hold's own fall of 3 to 4 us covers the rest of that fast flip.

The 89 nS copy adds about 400 um2 of gate to `q89`, so the flip's pole moves down by about a third. The 2 kHz setting now reads 1.999, 2.228 and 1.845 kHz with 0.29, 0.29 and 0.25 dB of peaking at tt, slow and fast (1.921, 2.142 and 1.774 kHz and 0.13, 0.13 and 0.09 dB before), within its 25 % and far inside `filter_stability`.

Wake bench at tt / slow / fast (schematic array, `build/scratch` copy of `benches/wake.toml` with the deck's saves extended):

| fsel | Hold opens after release (us) | Excursion from the held tap (mV) | Settled within 1 mV (us) |
|---|---|---|---|
| 3 | 9.1 / 10.8 / 7.4 | -14.3 / -20.4 / +17.0 | 12.2 / 14.9 / 10.1 |
| 2 | 17.4 / 20.3 / 14.3 | -14.3 / -20.1 / -15.1 | 40.4 / 40.5 / 54.1 |
| 1 | 265 / 318 / 212 | -14.3 / -20.1 / -14.5 | 713 / 703 / 701 |

The rows bound the excursion at 25 mV, the fsel 3 figure at the worst crossing before this change (section 56), and the settling at four periods of each cutoff (20 us, 200 us, 2 ms and 20 ms): one period of the fastest output for which each setting is recommended (about a fifth of its cutoff, section 61) is five.

fsel 0 is not repaired. With the hold open at 279 us at tt, the 8.9 nS path then falls into a relaxation oscillation: the flip's diode node `q8x` swings from about -0.4 V to 1.8 V every 1.3 ms, and the biquad output saws between 0.2 and 0.8 V (20 ms run with a 10 us step limit, and a 2 ms run with a 200 ns limit, both at tt). The review saw the same collapse before these changes (fsel 0 at 0.49 V and falling 400 us after release). The operating point that the offset and filter benches solve is not reached from power-down. The loop of the flip's follower (`xq8f` at 0.25 uA into about 1400 um2 of gate) and its diode at about 1 nA was not analysed further. One attempt is recorded (the hold), and the fsel 0 wake rows stay in `signoff/pending`. `wake_settle_200hz` reads about the length of the 6 ms run while the output oscillates, so it says nothing about fsel 0 until the oscillation is mended, and `wake_drift` shows the failure. Section 65 mends it.

## 60. fsel taken only in power-down

fsel stepped from 2 to 3 while running pulled the output 245 mV low at tt, because the fast path's output switches closed at once while its flip was still coming down from vdd, and every other change restarts a flip from a rail with no hold. Two sky130_fd_sc_hd__dlxtp_1 latches on the always-on supply (`spice/riesine_setting.spice`) now pass fsel only while `pd` is high, so a change during operation waits for the next power-down, where the start hold of section 59 covers it. `benches/fsel_change.sp` runs the analog path at fsel 3 under the RTL's select sequence, steps the fsel pins to 2 55 us after release and prints the setting that the latches hold and the largest difference of the sine from one period earlier, from the step to the end. It read fsel 3 held and +0.007, +0.010 and +0.004 mV at tt, slow and fast (extracted array). A first version stepped from 2 to 3 55 us after release and read -61 mV after the step, and a second one stepped at 90 us and read +5.1 mV at tt: at fsel 2 the output under the sine sequence was still settling (by 23 mV over the period before that step), so the figure measured the start and not the step. At fsel 3 the output repeats within a millivolt from about 27 us after release (section 58).

## 61. Lag against the div code

The cosine lag is about half a step (2.81 degrees) plus the phase of the biquad and buffer at the output frequency. `benches/lag.sp` is the filter bench's four biquads with their buffers and the electrode load, with the phase and attenuation printed at every div code's frequency, and `make lag-table` runs it at tt, slow and fast and writes the recommended setting for each code (the lowest cutoff whose lag stays within 8 to 35 degrees at all three corners) with `scripts/lag_table.py`. At fsel 3 and div 0 it reads 24.85, 23.02 and 26.69 degrees against the top bench's 24.4, 22.9 and 25.9 (CI run of d06830a). The lag bench uses a 70 kOhm tap source and ideal bias currents where the top bench has the extracted array and the bias block. Five codes (2, 6, 9, 12 and 13) have no setting inside 8 to 35 degrees at all three corners. The table in the README comes from `make lag-table` on the netlists after sections 59 and 60. Against a first run before them, the 2 kHz setting's attenuation at div 6 moved from -0.11 to -0.20 dB and its lags by 0.1 degree at most, from the gate area that the 89 nS check adds to `q89`; the recommended settings did not change.

## 62. Printed midline and token errors as a row

The top post script printed `midline_v` as the mean of the sine from release to re-entry, a span holding the 64-clock wait and no whole number of periods, so it read 0.912 V at tt where the last whole period's mean is 0.900 V. `midline_v` is now the time-weighted mean over the settled period. A `[[spec]]` row of the project's own in `signoff/riesine.toml` is judged at every corner like a locked row, so `token_errors` (at most 0 clocks, every corner) now holds the select lines and slope to the RTL, and the post script prints every figure whatever the count, exiting non-zero only when it cannot read or compute a figure.

## 63. CI jobs and cost

A top run holds about 3 GB and a filter run 4.2 GB, and a CI run with eight jobs peaked at 22.1 GB of 23.5 GiB. `.ci/run` now gives each `signoff run` one job for each 4.5 GB of MemAvailable, never more than the cores and at least one, prints what it read and chose, and ends with its wall time and the CPU time of everything it ran.

## 64. Clean-clone CI run of the first wake repair

`.ci/run` on a clean clone of the first state of the wake repair (a commit, 60c2a3b, that was not kept in the history; empty HOME, CI=true, 8 cores, -j 5 chosen from 23.5 GB available) failed after 158 minutes, 603 CPU-minutes in all. The tests (99), the logic tests and the build passed, and `signoff/riesine_array.toml` ended SIGNOFF PASS. `signoff/riesine.toml` ended SIGNOFF FAIL only because the fsel 0 wake run at fast had not finished after 60 minutes (its tt and slow runs took 21 minutes each and read -596 and -192 mV). The fsel 0 setting is therefore left out of the wake rows and listed pending (`wake_fsel0`).

The top runs took 4505, 5167 and 6116 s of analysis at tt, slow and fast, against 3497, 4036 and 4707 s in the run of section 57, with the same 37345 time points at tt. The circuit adds a few tens of transistors to the 3540 of the logic, so the cause is more likely the machine than the netlist; it was not traced. The fast top run is the longest path of the whole CI run: without the fsel 0 runs the other benches of that run finished about 10 minutes after it, so the run takes about 110 minutes, close to the 120-minute limit on this machine and far over it on a 2-core machine.

The waveforms of the fast top run, the corner closest to failing (lag 25.9 degrees, wake-up 40.8 us), were looked at with `riesine_tools.plot_top`. The sine holds 0.9 V through the 32 us of power-down, dips about 7 mV when the buffer's first stage starts after release, stays on the electrode's own 0.9 V bias until the buffer output opens about 10 us after release with a spike of about +18 mV, and swings from 0.80 to 1.00 V from the walk's start at about 45 us with the `dac` staircase leading. The cosine rises three clocks after release, falls at about 51 us and toggles at 64 and 77 us. At the re-entry into power-down at 88 us the output still follows `dac` down to about 0.84 V for about a microsecond before the buffer output opens, then returns to 0.9 V on the load; this step into the electrode on entering power-down was in the earlier runs too and is not repaired. The supply current spikes to about 500 uA at release, runs at about 40 uA while the filter is held, 80 to 120 uA with clock ripple in operation, and near zero in both power-down phases. `token_errors` read 0 of 277 at every corner.

Not run in a transient after this change: a change of `div` while the sine runs (the logic is unchanged, and its RTL bench changes `div` at random times), and the wake of fsel 0 beyond 6 ms. A sine running at fsel 1 or 2 when `pd` is entered was not run either; only the fast top run enters power-down from operation, at fsel 3. `make crossings` was not run again after the changes of sections 59 and 60, so the crossings table of section 56 describes the circuit before them; section 77 gives the crossing figures of the current schematic.

## 65. The 8.9 nS flip from power-down

The relaxation oscillation of section 59 was reproduced with the biquad alone at fsel 0 and tt (input held at 0.9 V, bias block, 3 ms, a `build/scratch` deck): the output sawed between 0.3 and 0.7 V. Its flip `q8x` sits at vss until `d2a` has come down about 300 us after release, then rises at the flip's current of about 1.5 nA on little more than drain capacitance. Once the follower `xq8f` lifts `q8`, the rising gate pushes `q8x` further up through the gate-drain capacitance of the triode lvt top unit, so `q8x` ran to 1.8 V, `q8` to about 1 V, the diode stack then pulled `q8x` to -0.4 V, and the cycle restarted about 1 ms later.

Three changes, each tried on that deck at tt:
- A 1 pF MIM capacitor on `q8x` (`xc8x`) ends the oscillation: `q8x` now rises in about 0.7 ms and settles. The output still rose 170 mV while the hold had opened on `d2b` alone, and `q8` still overshoots its level by 50 to 80 mV, because the seven-unit diode stack lags its gate at these currents. 2 pF moved the overshoot only from 84 to 60 mV, and twice the follower current did not change it.
- The hold now also waits for this flip. `k8` compares a copy of the flip's diode stack with one of the three strings that feed the flip, and switches `slowok`'s `d2b` branch. Without a capacitor the hold opened at the overshoot's peak (-28.7 mV at the filter output); 0.6 pF on `k8` delays it by 100 to 500 us, past the overshoot (-10.9 mV).
- What remained came from `nb`: the start current into `nb` lasts as long as the hold, 1.6 ms here, and holds `nb` 42 mV high, so the follower's sink ran about three times its current; when the hold opened, `q8` stepped up 30 mV and the flip's output side pulled `out` down. The follower's sink now mirrors from `nr`, which the start current does not reach (-1.5 mV).

On that deck at slow and fast the hold opened 2158 and 1004 us after release with `q8` within 2 mV of its level, and the filter output stayed within 1 mV of its level after the hold (schematic). The wake bench at tt and fsel 0 (schematic array, `signoff sim benches/wake.toml wake --corner tt --at fsel=0`) read the hold open 1612 us after release, an excursion of -14.27 mV (the buffer's start, as at the other settings), settled within 1 mV at 1615 us, 0.043 mV of end drift and -0.60 mV of end offset, in 2 minutes of CPU. The fsel 0 wake rows are back in `signoff/riesine.toml`.

The two capacitors add about 770 um2 of MIM to each OTA, and the check adds about 990 um2 of gate, 700 of it on `q8`. The other settings' devices are unchanged, except that `slowok`'s `d2b` branch has a switch in series, which is open at fsel 1 to 3 where `d2b` sits at vdd.

The capacitor puts a pole near 7 kHz into the flip, on one half of the signal, and the check's string adds 286 um2 of gate to `d2a`. The filter bench at tt (`signoff sim signoff/riesine.toml filter --corner tt`, schematic) read the 200 Hz setting at 218.0 Hz and 0.08 dB of peaking, against 210.0 Hz and 0.04 dB before, and the other settings unchanged. A 0.5 pF capacitor read 214.3 Hz, but on the scratch deck at tt `q8` overshot by 122 mV and the hold opened in the undershoot that follows, with +5 mV at the filter output; only the 1 pF capacitor was run at slow and fast, so it was kept. At slow the setting read 230.6 Hz before, so about 239 Hz is expected against the 250 Hz of `cutoff_200hz`. The offset bench at tt with 2 samples at each temperature (`--samples 2`) read at most 8.65 mV, 3 sigma of two samples, so the systematic offsets did not move; the 30-sample row was left to the CI run.

The clean-clone CI run of the fsel 0 repair (a commit, 079e9c1, that was not kept in the history, with the circuit committed here; empty HOME, CI=true, -j 5) passed in 118 minutes 28 seconds and 562 CPU-minutes: `signoff/riesine.toml` ended SIGNOFF OPEN with only the model and flow rows open, and `signoff/riesine_array.toml` SIGNOFF PASS. Its wake runs (extracted array) at tt / slow / fast:

| fsel | Hold opens after release (us) | Excursion from the held tap (mV) | Settled within 1 mV (us) | End drift (mV) |
|---|---|---|---|---|
| 3 | 9.1 / 10.8 / 7.3 | -14.3 / -20.4 / +16.9 | 12.1 / 14.9 / 10.0 | 0.0026 / 0.0021 / 0.0008 |
| 2 | 18.0 / 21.0 / 15.0 | -14.2 / -20.1 / -12.8 | 41.1 / 41.7 / 44.1 | below 0.0001 |
| 1 | 265 / 318 / 212 | -14.2 / -20.1 / -13.6 | 708 / 702 / 694 | 0.0001 / 0.0002 / 0.0018 |
| 0 | 1611 / 2160 / 1004 | -14.3 / -20.2 / +12.2 | 1650 / 2165 / 2044 | 0.062 / 0.119 / 0.284 |

The corner closest to failing is slow for the excursion (-20.4 mV at fsel 3 and -20.2 mV at fsel 0 against 25 mV) and fast at fsel 0 for the end drift (0.284 mV against 0.5 mV, with -2.6 mV of end offset still settling). The 200 Hz setting read 218.0, 239.4 and 178.8 Hz in the filter bench of that run. The top runs took 4913, 5584 and 6727 s of analysis, 8 to 10 % more than in the run of section 64 with the same netlist of the logic and the same 37338 time points at tt (37345 before), so the machine's speed varies by that much between runs. The wall time is 1.5 minutes under the 120-minute limit; the fast top run sets it, and the three fsel 0 wake runs, about 10 CPU-minutes each, ran after the top runs had freed their jobs.

The CI run of the state before this change (a commit, 4a3bc6d, that was not kept in the history) failed on `wake_drift` alone: with fsel 0 out of the row, every drift read a few microvolts (0.0026 mV at most), and `signoff` took 0.0026 against 0.5 mV for a figure missing its unit's prefix. The wake bench prints 1e3 times the volts, so its `[[bench]]` lists `end_drift_mv` in `as_printed`.

Not run in a transient after this change: `pd` entered while the sine runs at fsel 0 to 2, a change of `div` while the sine runs, and the fsel 0 wake beyond 6 ms. A change of fsel while running waits for the next power-down (section 60), whose start every wake row now covers.


## 66. Model parameters from the blocks

The model's command benches run three decks at their own corner and sample: `benches/model_taps.sp` (the array alone, 33 taps open and with 1 uA drawn from `dac`, then the `dac` impedance with every tap off), `benches/model_filter.sp` (bias, 200 kHz biquad, buffer and load, offsets and AC from an ideal source on `dac`) and `benches/model_blocks.sp` (one OTA at the 200 kHz setting with its output held at the common mode, swept over ±0.1 V at 0.8, 0.9 and 1.0 V, and one buffer as a follower swept from 0.78 to 1.02 V). The figures below are from these decks at tt without mismatch (`signoff sim signoff/riesine.toml model_sfdr --corner tt --samples 0`, extracted array, other blocks schematic).

Two first cuts of the fit were wrong.

- The `dac` capacitance was first read from the response of `dac` to both references at 100 kHz to 1 MHz with tap 16 selected. That reads the string's own distributed capacitance to the substrate, about 2 pF in all, and gave 2.4 pF, an RC of 181 ns at tap 16 and a third harmonic of -39.5 dBc in the model. A change of tap leaves only the charge on `dac` itself at the wrong voltage, and the string nodes start at their own voltages, so the delay of a step is the tap's DC resistance times the node capacitance alone (the integral of the settling error is Z(0) times the charge). With every tap off the array gives 84 fF on `dac` and the OTA input adds 23 fF at 1 MHz, so tap 16 has 75.7 kOhm and 8.1 ns. The model now reads -66 dBc at the third harmonic.
- ω0 and Q were first fitted at the -90 degree point (145.7 kHz, Q 0.93). Such a second-order response overstated the gain at 39.06 kHz by 1.8 %, and it put the staircase images at 2.46 and 2.54 MHz 49 dB down, where the biquad passes 4.2 % of its DC gain (-27.5 dB), because each fixed plate returns through its 45 kOhm resistor. The model now takes that floor at 2.5 MHz as a share of the input that passes straight to the output, and sets ω0 and Q so that the response at 39.06 kHz is exact (136.7 kHz, Q 0.794). The model's worst spur is then the image at 63 f, -62.2 dBc, ahead of the third harmonic at -66.1 dBc.

The model's amplitude at tt is 200.08 mV peak-to-peak against 200.23 mV in the analog path bench (`signoff sim signoff/riesine.toml analog_path --corner tt`, the deck that the agreement bench now runs). The settings other than 200 kHz keep their designed cutoff and Q, and the start hold times keep the wake bench's typical figures, because no block run of the model measures them. Neither CI row runs those settings.

A single deck for all three first took 148 s at tt, because every point of the DC sweeps solved the biquad as well. Three decks take 12, 30 and 14 s of CPU. Most of the filter deck's time is the set-up of its kit devices, about 0.7 MB and 20 ms each.

## 67. Filter bench memory and CI jobs

The model and agreement benches add about 30 runs of the model's block decks (a minute each) and replace the analog path bench, and a clean-clone CI run already took 118 minutes with five jobs (section 65). Five jobs came from a filter run's 4.2 GB. That run held six biquads and two OTAs, about 0.3 GB of kit device set-up for each OTA. The bank leakage biquads and the gm OTAs now run as their own bench, `benches/filter_static.sp`, which prints `ipd_na`, `bank_leak_na` and the gm figures. A filter run at tt then peaked at 2.83 GB (sampled every 3 s) and read the same cutoffs and peaking as before (`signoff sim signoff/riesine.toml filter --corner tt`: 217.99 Hz, 1998.8 Hz, 19042 Hz, 196.04 kHz, 0.288 dB), and `filter_static` read gm_cm_pct 0.308 at tt. The largest run is then a top run (3.16 GB in the run below), and `.ci/run` was set to give each job 3.3 GB, seven jobs from 23.5 GB.

The clean-clone CI run of that state (commit fe6e621, -j 7 from 22.5 GB available) showed the cost of it. The top runs ran at full CPU throughout, but each took about a third more CPU time than at five jobs: the tt run took 6896 s of analysis against 4913 s in the run of section 65 on the same netlist, and read the same figures (39.0618 kHz, 200.315 mV, 24.39 degrees, 40.675 us, 136.295 uW, 0 of 277 clocks). Seven ngspice runs of 0.8 to 3.2 GB each slow one another, most likely through the memory they share, which was not measured further. Every other bench of that run read the figures of section 65 again, and the model, agreement, flow and logic benches read their rows met (README). The slow and fast top runs had not finished after 117 minutes, and at the same ratio the fast one would pass its 130-minute time-out. `.ci/run` gives each job 4.5 GB again, five jobs, the setting under which the fast top run took 112 minutes, the filter bench stays split, and the top bench's time-out is 200 minutes so that a loaded machine does not end a run that is only slow. No clean-clone run of this last state has finished. That run also showed that `signoff run` skips a bench that no row uses ("not run, as no row uses them: filter_static"), so since the split the leakage and gm figures are printed only by `signoff sim` and `make crossings`, not by CI. In that run the slow and fast top runs ended at the 130-minute time-out, and `signoff/riesine.toml` failed on the rows of the top bench at those corners.

## 68. Flow bench and the simulated netlist

The first run of the flow bench under signoff (`signoff sim signoff/riesine.toml flow`) gave no figure: signoff refused the command's figures because it never read `$SIGNOFF_NETLIST`, so they could not be told to belong to this circuit. The flow takes `rtl/riesine_logic.sv`, and the benches simulate the netlist that `make logic` maps from it. `scripts/run_flow.py` now checks, under signoff, that the `riesine_logic` it is handed equals `build/logic/riesine_logic.spice` and fails otherwise, as the logic bench does. The run then read 156.6466 ns of setup slack, 0.2158 ns of hold slack (the fast corner, `div[1]` into its synchroniser) and 0 route violations, in about 3 minutes with two threads.

## 69. The logic fault and the bench's exit code

The logic bench exited 1 whenever a test failed, as `make logic-test` needs. Under signoff a command that exits non-zero gives no value, so with the RTL fault planted the `logic_bench` row was not measured rather than failed, and signoff did not count the fault as caught (a probe configuration with the logic bench, one row and the fault: "no item went from pass to fail ... the command of bench logic exited with 1: 18 passed, 59 failed"). The first clean-clone CI run of the model state was stopped when this was found. The sign-off bench now runs `run_logic_tests.py --figure`, which exits 0 once it has printed its count, so the row judges the count, and any test, compile or tool failure still raises it above 0. The probe then read the fault as caught. The array fault (`tests/faults/array_tap_spacing.patch`) was built in a copy with `make array-layout` and read 34.3 dB of SFDR at tt (`signoff sim signoff/riesine.toml model_sfdr --corner tt --samples 0` in the copy), with the second harmonic worst.

## 70. Logic testbench around the model

`tests/logic/riesine_model_tb.sv` runs the logic inside the real-number model in Icarus as part of the logic tests. The model costs about 0.65 ms of CPU a clock while its filter runs, so two whole periods of every `div` code would take about 85 minutes. The bench checks whole periods of the sine and the cosine (exactly 64 M clocks), the cosine edges against the sine's extremes (the extreme follows its edge by more than 0 and at most 40 degrees) and the staircase's end taps at codes 0 to 6, each at its recommended setting, and one step interval to the exact clock at codes 7 to 15, which sets the frequency because a period is 64 steps. With `+all_periods` it checks whole periods at every code; codes 0 to 12 passed that way, and 13 to 15 were not finished (about 20 minutes each). The bench also holds `pd` over a change of `div`, forces the ring empty, to two tokens and to all ones, and fails on any unknown output or a NaN sine after the first power-down. It passes 22 checks in about 45 s, and with the RTL fault planted the logic tests report 58 failures.

Reading the RTL for the forced states showed one case the ring repair takes two clocks over: a lone token forced onto tap 0 with the slope low (or onto tap 32 with the slope high) is shifted out at the next step, the ring is empty for one clock, and the refill then puts the token on tap 16. The walk never reaches that state itself, because the slope turns as the token steps onto an end tap. It was seen in the RTL alone with every tap forced on just before a step; the bench forces its states while the token walks up and does not cover it.

## 71. Transistor SFDR against the model

`make model-compare` ran the analog path (extracted array, schematic filter, buffer and bias, select lines through kit cells in the RTL's sequence) for 538 us at tt, 5809 s of analysis, and the model from the same corner's block runs. The last 16 periods, sampled once a clock, read:

| Spur | Transistors (dBc) | Model (dBc) |
|---|---|---|
| 2nd harmonic | -58.5 | -66.9 |
| 3rd harmonic | -64.5 | -66.1 |
| 5th harmonic | -75.3 | -81.4 |
| image at 63 f | -67.8 | -62.2 |
| SFDR | 58.5 dB | 62.2 dB |

The run printed 58.48 dB with the transistor samples taken mid-clock. The images at 63 f and 65 f alias onto one bin whose level moves with the sampling point (-62.8 to -70.8 dBc over four points of the clock), so the script now samples the transistors 1 ns after each rising edge as the model's bench does. The figures above are read that way from the same waveform. The model is 3.7 dB optimistic at tt, and it misses the source of the transistors' second harmonic. Its OTA table keeps only the odd part of each OTA's curve, and the charge that the tap switches inject into `dac` is not modelled, so either may be the source. It was not traced. Both figures meet the specification's 50 dB, and the model meets the 60 dB stretch figure where the transistors do not.

## 72. The filter split taken back

With five CI jobs again (section 67) a filter run of 4.2 GB fits its 4.5 GB, and the split had cost coverage: `signoff run` skips a bench that no row uses, so `filter_static` never ran in CI and R2's gm_cm_pct, the power-down leakage of a biquad and the bank leakage were no longer printed at any corner. `benches/filter.sp` holds them again as before the split, with the responses written for the datasheet plot, and `benches/filter_static.sp` is gone. This state was not run through CI in full before the session ended.

## 73. CI cost against the 120-minute limit

The platform's CI run of the state of section 72 did not finish within its 7200 s: it had printed only the lock check of `signoff/riesine.toml` when it was ended. The slot-minutes of the fe6e621 run (seven jobs, section 67) were, besides the three top runs: offset 188, wake 98, agreement 63, model_sfdr 37, fsel change 32, filter 12, taps 8 and flow 5. The three `[[fault]]` entries run after the specification rows, and the array fault reruns the 30 samples of `model_sfdr`, so the run ends 12 to 19 minutes after its last top run. Together with the 6 minutes of tests and build before `signoff run` and the fast top run's 112 minutes at five jobs, that is over the limit.

`signoff` writes `set ngbehavior=hsa` into a `.spiceinit` in each run folder, which keeps the set-up of a run short (23 s for a top run, 6 s for an offset sample). A copied run folder without it set up the top deck in 462 s, because then the set-up grows with the square of the transistor count; this is a trap when a run is repeated by hand.

Each change below was run in pairs on the same deck, one bench at a time (CPU seconds, tt):

| Deck | Sparse | KLU | Figures |
|---|---|---|---|
| offset sample | 87 | 39, 29 with `noopiter` | offsets identical |
| taps sample | 12.1 | 8.1 | identical |
| wake, fsel 3 | 434 | 150 | excursion -14.281 / -14.2811 mV, settled 12.12 / 12.14 us |
| wake, fsel 0 | 776 | 264 | settled 1650 / 1856 us (bound 20000 us), end drift 0.062 / 0.052 mV, end offset -0.571 / -0.590 mV |
| fsel change | 772 | 258 | 0.00665 mV both |
| analog path | 1176 | 679 | reference and last period 200.2337 mV both |
| buffer loop | 0.5 | 0.5 | identical |
| filter (whole) | 438 | 166 | identical |

So every transistor bench but the top one (already on KLU) now sets `.option klu`, the offset bench also `noopiter` (the operating point goes straight to gmin and source stepping, which it needed at every sample), and `benches/model_blocks.sp` `option noopiter` (41 to 25 s, tables bit-identical). The wake settling time at fsel 0 moves by 206 us between the two solvers, about one part in ten of the time after the hold opens, because the output creeps into its 1 mV band at a few uV per us there; the bound is 20000 us. Tried and slower: `itl2=200`, the default `reltol`, finer DC steps, `optran` and one DC sweep over fsel.

The filter bench held six biquads and two OTAs and peaked at 4.84 GB on KLU as on Sparse (not 4.2 GB as the earlier sampling read). It now steps one biquad through the four settings with `alter` and runs an AC analysis at each, with the operating point at fsel 0 and 3 for the supply rows, saving only the output and the supply branches. `signoff sim signoff/riesine.toml filter --corner tt` read all 16 figures of the old deck to the last printed digit (11.06 and 12.799 uA, 0.2323 nA, 0.0010203 nA, 961.49 and 964.45 nS, 0.30844 %, 0.08361 / 0.28776 / 0.14481 / 0.26939 dB, 217.99 Hz, 1998.8 Hz, 19042 Hz, 196.04 kHz) in 89 s and 2.75 GB. A top run (3.2 GB) is then the largest, so `.ci/run` gives each job 3.5 GB and never more than five jobs, since seven slowed the top runs by a third (section 67).

The fast top run held `pd` for 32 us before release and again for 32 us after re-entry. In power-down the clock runs, which is what `powerdown_current` reads (the release flip-flops' clock current), and costs about 25 CPU seconds per microsecond (tool notes, section 5), so the two phases cost about 27 of its 78 CPU-minutes alone. They are now 8 us and 12 us; the row still reads the last 2 us of each, and the bench prints the supply over a window 4 us earlier (`ipd_first_early_ua`, `ipd_reentry_early_ua`) to show whether it has settled. The readings at 32 us were 0.279 and 0.292 uA against 5 uA (079e9c1 run).

## 74. Wake excursion stepped over at the fast corner

The clean-clone CI run of commit 9f44a40 (section 73, SIGNOFF PASS in 79 minutes 36 seconds) read the wake excursion at fast as +21.8 mV at fsel 3, -15.5 at fsel 2, -14.7 at fsel 1 and +7.2 at fsel 0, where the earlier runs on the sparse solver had read +16.9, -12.8, -13.6 and +12.2, and the fsel 0 settling time as 1083 us against 2044 us. tt and slow read the same figures on both solvers. A figure that moves by 5 mV with the solver's rounding is not resolved in time, so the fast corner was run again with finer steps (`signoff sim signoff/riesine.toml wake --corner fast --at fsel=N` in scratch copies of the deck, extracted array, schematic blocks):

| Run at fast | fsel 3 | fsel 2 | fsel 1 | fsel 0 |
|---|---|---|---|---|
| bench of 9f44a40 (step at most 20 ns, 150 ns, 1.5 us, 3 us) | +21.83 mV, 10.04 us | -15.53 mV, 55.8 us | -14.66 mV, 703 us | +7.21 mV, 1083 us |
| step at most 5 ns | +22.35 mV, 10.50 us | | | |
| step at most 1 ns, KLU / sparse | +22.21 / +22.28 mV, 10.57 us | | | |
| step at most 20 ns | | -14.30 mV, 38.2 us | | |
| default tolerance, points forced about every 4 ns for 20 us from release and for 40 us around the hold's opening | | | +19.83 mV, 701 us | +19.83 mV, 2055 us |
| bench steps with `trtol=1` | +22.25 mV, 10.57 us | -14.41 mV, 38.5 us | +19.65 mV, 702 us | +19.97 mV, 2056 us |

The largest excursion at fast is a short positive spike, about 20 mV at fsel 0 and 1 and 22.3 mV at fsel 3. Scratch copies of the bench at fast that wrote their waveforms (fsel 3 and 1, `trtol=1`) show where it lies: when the buffer output opens, 2.1 us after the start hold (9.45 us after release at fsel 3, 214.1 us at fsel 1), together with the buffer's start pulse of 125 uA in the supply. It is about 0.2 us wide, rises to +22.2 and +19.6 mV above the held tap and is back within 2 mV 0.5 us later; at fsel 3 the output then rests on the fast corner's +3.8 mV offset. `dac` dips by up to 70 mV for about 0.3 us where the hold switches, while the filter still holds its output, and this does not reach `sine`. fsel 0 and 2 were not written out. ngspice's default truncation-error tolerance (`trtol` 7) lets the step grow across it, so the bench's time points read +7.2 mV of it at fsel 0, missed it at fsel 1 (where the start dip of -14.7 mV was then the largest) and read it 0.5 mV low at fsel 3, and the settling time at fsel 2 and 0 moved with the steps. With `trtol=1` the bench's own step limits read the fine-step figures within 0.2 mV at every setting (0.18 mV at fsel 1, 0.14 at fsel 0, 0.11 at fsel 2, within the 0.14 mV spread of the fine-step runs at fsel 3), and a fsel 0 run at fast took under 6 minutes, so `benches/wake.sp` now sets `.option klu trtol=1`. Every excursion stays inside the 25 mV row; the closest is fsel 3 at fast, about 2.7 mV inside it. The other transient benches read the same figures to their last printed digit on both solvers (section 73) and keep the default tolerance.

The clean-clone CI run of commit 9f2773e (this bench, -j 5) passed in 104 minutes 57 seconds and 373 CPU-minutes, SIGNOFF PASS on both configurations, and read the wake figures of the table's last row at fast to the printed digit; every other figure equalled the 9f44a40 run's. The forced-point runs above ran beside it for its first 30 minutes, and its top runs took 4518, 5188 and 4832 s of analysis against 3491, 3965 and 3682 s in the 9f44a40 run, so its wall time is not that of a run alone. The wake runs on `trtol=1` were not timed apart from the rest.

The fast top run of 9f2773e (`riesine_tools.plot_top` on its run folder), the corner closest to failing for lag (25.9 degrees) and wake-up (40.77 us), was looked at. `sine` rests at 0.9 V through the 8 us of power-down, dips about 7 mV at release, shows the buffer-opening spike of about +18 mV about 9.5 us after release, and swings from 0.80 to 1.00 V from the walk's start with the staircase leading; the cosine falls at about 27 us of run time (19 us after release) and toggles at 40 and 53 us, and is low from re-entry at 64 us. The supply spikes to about 490 uA at release, runs at 30 to 50 uA while the filter is held and 80 to 120 uA with clock ripple in operation. At re-entry `sine` still follows `dac` down to about 0.84 V before the buffer output opens and returns to 0.9 V over about 6 us, the step into the electrode on entering power-down that section 64 lists as not repaired. The logic rail is still falling 12 us after re-entry (0.38 V at 72 us, 0.335 V at 76 us), so the re-entry window reads 0.306 uA where the 32 us phase of earlier runs read 0.292 uA; the shorter phase reads the larger current, against 5 uA. `token_errors` read 0 of 277 clocks at tt, slow and fast in both runs.

## 75. Cutoffs at the corner crossings, three attempts

The cutoffs leave 25 % of their names at the two crossings that pair the transistors against the passives (section 56). A gm deck of one OTA at the 20 kHz setting (AC at 0.9 V common mode, scratch copies of `spice/riesine_ota.spice`, `signoff sim` at each corner, schematic) splits the cause. The transistors alone move the OTA's gm from 786 nS (ff, 125 C, 1.62 V) to 1192 nS (ss, -40 C), about 1.40 of it from temperature and 1.09 from process, because the triode conductance follows the square root of the mobility and the input pair runs in weak inversion. The MiM capacitors move the cutoffs by a further 1.163 and 0.884 at the passives corners (fc20k against gm, section 56). The 200 Hz setting also loses about 12 % at 125 C against the others. Within 150 to 250 Hz the spread may be at most 1.67, so the transistors may take at most 1.27 of it beside the capacitors, or the gm must follow the capacitors.

Each attempt was judged first by the gm deck, with the 200 Hz cutoff estimated as the schematic's figure at that corner times the ratio of the new gm to the old. The schematic's figures come from the filter bench of the current schematic: tt, slow and fast from the clean-clone CI run of 9f44a40, and the six crossings from `signoff sim benches/crossings.toml filter buffer_loop --corner ss_cold,ff_hot_low,ss_hot_low,ff_cold_high,ss_passives_low,ff_passives_high --samples 0`. The attempts were first estimated on section 56's figures, which describe the schematic before sections 59 and 60 (210.0 Hz at tt, 261.9 at ss_cold, 300.6 at ss_passives_low); the estimates below are the same gm ratios on the current figures, about 4 % higher at every corner:

| Corner | Schematic now | 1: resistor reference | 2: capacitor reference, replica only | 3: capacitor reference, whole OTA bias (filter bench) |
|---|---|---|---|---|
| tt | 218.0 Hz | 222.5 | 222.0 | 223.0 |
| slow | 239.4 | 210.1 | 233.3 | 216.9 (estimate) |
| fast | 178.8 | 206.4 | 188.6 | 196.3 (estimate) |
| ss_cold | 272.1 | 255.9 | 249.8 | 226.0 |
| ff_hot_low | 154.6 | 166.4 | 171.1 | 186.5 |
| ss_hot_low | 171.8 | 183.7 | 186.7 | 202.3 (estimate) |
| ff_cold_high | 245.6 | 233.8 | 231.6 | 214.1 (estimate) |
| ss_passives_low | 312.6 | 317.5 | 268.0 | 230.1 |
| ff_passives_high | 138.4 | 141.0 | 161.3 | 188.2 |

The same crossing run read, for the other settings of the current schematic, 2535 / 1591 / 1743 / 2283 / 2904 / 1412 Hz at fsel 1, 24.29 / 15.34 / 16.85 / 21.59 / 28.28 / 13.55 kHz at fsel 2 and 244.2 / 160.8 / 179.7 / 213.7 / 292.7 / 137.4 kHz at fsel 3 (ss_cold, ff_hot_low, ss_hot_low, ff_cold_high, ss_passives_low, ff_passives_high), the fsel 3 peaking 0.38 to 0.87 dB (ss_passives_low the largest) and the buffer's phase margin 54.9 to 65.5 degrees. So the 200 Hz setting leaves 25 % of its name at ss_cold, ss_passives_low and ff_passives_high (ff_hot_low now reads 154.6 Hz, inside), and every setting at the two passives crossings; the 2 kHz setting also reads 2535 Hz at ss_cold.

1. The replica's 0.25 uA sink was fed from a constant-gm generator of lvt PMOS (2/8 diode, 8/8 device over a res_high_po of about 445 kOhm), so the triode conductance follows the resistor and not the mobility. The temperature crossings come inside 25 %, but the resistor's sheet spread (325 Ohm, -48 and +45 Ohm) moves with the capacitors at the passives crossings, so those two stay out. No resistor reference can hold them, because there R and C both go low or both high.
2. The resistor was replaced by a 0.45 pF MiM capacitor switched at the 5 MHz clock (two PMOS switches, non-overlapping phases from the bench, 1.8 pF smoothing on each generator node), so the triode conductance follows f times C. The generator read 154 to 445 nA over the corners (tran, 60 us, and 200 us at the three cold corners, where it had not settled 40 us after its start), and the gm deck was then run with those currents. The ss_passives_low crossing still reads 257.8 Hz, because the input pair, whose gm the tail current sets, carries about half of the OTA's resistance and does not follow the capacitors. The spread of 1.66 leaves no margin for centring.
3. The OTA root currents were also taken from the switched-capacitor generator (in place of the 1 uA from the bench current mirror), with the generator's currents of attempt 2 fed into the filter bench as ideal sources. The filter bench read fc200_hz from 186.5 to 230.1 Hz at tt and the four crossings it ran, and every other setting within 8 % of its name. The fsel 3 peaking at ss_passives_low rose to 1.34 dB against the 1.0 dB of `filter_stability`, most likely because the mirror poles of the fast path fall with the OTA's bias current (0.58 uA in place of 1 uA) while the cutoff stays near 200 kHz, which was not traced, and the bias of the OTAs no longer comes from the bench current mirror that the specification names.

No attempt went into the schematic. The third holds the cutoffs but changes the architecture (a clocked bias reference inside the filter, the OTA bias apart from the bench current) and breaks `filter_stability` at one crossing. It would also bring the 5 MHz clock into the filter benches, whose wake runs at fsel 0 now take 2.2 ms with steps of up to 3 us. `crossing_cutoffs` stays in `signoff/pending` with the current schematic's crossing figures above as its best.

## 76. Commits of sections 73 and 74

The commits 9f44a40 and 9f2773e named in sections 73 and 74, and those after them, are not in the project's history. Their last tree was committed again as 3151107 and 5ab0f61, whose circuits, benches and scripts equal those of 9f2773e.

## 77. Block benches at the crossings on the current schematic

The block benches were run at the six crossings on the current schematic (after sections 59 and 60, schematic array, no mismatch) with `signoff sim benches/crossings.toml filter buffer_loop --corner ss_cold,ff_hot_low,ss_hot_low,ff_cold_high,ss_passives_low,ff_passives_high --samples 0`, the same command for `taps offset logic_alone`, and for `wake --at fsel=0,1,2,3`. The cutoffs, peaking and phase margins are in section 75. The other figures:

| Crossing | Tap error | Offset (worst of four settings) | Logic errors in 97 clocks | Supply of the wake bench in power-down |
|---|---|---|---|---|
| ss_cold | -0.043 % | -2.31 mV | 0 | 0.26 nA |
| ff_hot_low | -0.012 % | -1.89 mV | 0 | 16.5 nA |
| ss_hot_low | -0.014 % | -1.65 mV | 0 | 11.2 nA |
| ff_cold_high | -0.017 % | -0.41 mV | 0 | 0.38 nA |
| ss_passives_low | -0.050 % | -2.32 mV | 0 | 0.26 nA |
| ff_passives_high | -0.012 % | +3.83 mV | 0 | 16.8 nA |

Wake bench (tap 16 held, excursion of `sine` from the held tap after release, then the time to settle within 1 mV of its end value):

| Crossing | fsel 3 | fsel 2 | fsel 1 | fsel 0 |
|---|---|---|---|---|
| ss_cold | -18.9 mV, 14.1 us | -18.6 mV, 39.3 us | -18.6 mV, 676 us | -18.6 mV, 1980 us |
| ff_hot_low | +14.2 mV, 10.3 us | -16.2 mV, 43.8 us | -13.8 mV, 761 us | +14.5 mV, 2228 us |
| ss_hot_low | -12.0 mV, 11.7 us | -16.0 mV, 42.6 us | -11.9 mV, 717 us | -11.9 mV, 1941 us |
| ff_cold_high | +15.5 mV, 11.8 us | -15.4 mV, 37.6 us | -15.4 mV, 683 us | -15.4 mV, 1977 us |
| ss_passives_low | -17.3 mV, 13.5 us | -17.0 mV, 36.9 us | -17.1 mV, 649 us | -17.1 mV, 1804 us |
| ff_passives_high | +22.6 mV, 11.4 us | +16.6 mV, 46.6 us | +20.3 mV, 780 us | +16.0 mV, 2698 us |

Every excursion stays within the 25 mV of `wake_excursion` (the closest is fsel 3 at ff_passives_high, 2.4 mV inside), every settling time within its setting's bound (20, 200, 2000 and 20000 us), and the drift over the last fifth of the run within 0.5 mV (0.30 mV at ff_hot_low, fsel 0, the largest). The logic-alone bench counted right at every crossing in 774 to 990 CPU-seconds (8 runs shared the 8 cores). These are schematic figures; CI reads the wake rows on the extracted array at tt, slow and fast.

## 78. Clean-clone CI run of commit 782dc30

`.ci/run` on a clean clone of commit 782dc30 (empty HOME, CI=true, 8 cores, -j 5 from 23565 MiB available, nothing else running on the machine) ended SIGNOFF PASS on `signoff/riesine.toml` (26 of 26 rows, 3 of 3 faults caught) and on `signoff/riesine_array.toml`, in 85 minutes 59 seconds of wall time and 296 CPU-minutes of user time (4.0 of system). The tests and the build took about 8 minutes, the specification rows 4247 s and the faults 735 s after them. The top runs took 3686, 4224 and 3891 s of analysis at tt, slow and fast (3491, 3965 and 3682 s in the 9f44a40 run of section 74), and read the same top figures as that run. Every figure of the README's table was read from this run's `report.json`, `spec/values.csv` and run logs. The wall time leaves about 34 minutes to the platform's 120-minute limit on a machine of this speed; on a 2-core machine the 296 CPU-minutes alone would take about 150 minutes.

## 79. Clean-clone CI run of commit b01627c

The logic and model testbenches now take their helpers and test bookkeeping from `tests/logic/tb_common.svh`, which each includes; `make logic-test` printed the same 76 results before and after, and the `logic_step_halved` patch, applied to a copy of the tree, made `run_logic_tests.py --figure` fail 58 tests with either version of the testbenches (the CI fault run reads 59 failures; the copy's count was not traced further). `.ci/run` on a clean clone of commit b01627c (empty HOME, CI=true, 8 cores, -j 5 from 23548 MiB available, nothing else running) ended SIGNOFF PASS on both configurations in 86 minutes 13 seconds and 312 CPU-minutes of user time (3.9 of system): the specification rows took 4366 s and the faults 658 s. Its `spec/values.csv` equals that of the 782dc30 run (section 78) line for line, and the faults were caught with the same figures (24.3 to 26.4 degrees, 59 failures, 34.1 to 34.4 dB). The top runs took 3809, 4342 and 4071 s of analysis at tt, slow and fast.

## 80. The cosine's first edge in the pin table

The README's pin table gave the cosine's first valid edge as 21.25 us after release at div 0. That figure is the top bench's time of the first fall, and the bench releases `pd` at 2 us at tt, so the fall comes 19.25 us after release (64 + 15 M clocks after the cosine rises, three clocks after release). The README and datasheet pin tables now give 19.25 us, read from the top runs of the b01627c run at tt, slow and fast (at fast the bench releases at 8 us and the fall is at 27.25 us).

The fast top run of the b01627c run, the corner closest to failing for lag and wake-up, was looked at with `riesine_tools.plot_top`: `sine` holds 0.9 V through the 8 us of power-down, dips about 7 mV at release and shows the buffer-opening spike of about +18 mV about 9.5 us after release, then swings from 0.80 to 1.00 V with the `dac` staircase leading; the cosine falls at 27.25 us and toggles at about 40 and 53 us; at re-entry (64 us) `sine` follows `dac` down to about 0.84 V and returns to 0.9 V over about 6 us (the step of section 64, not repaired); the logic rail falls to about 0.34 V by 76 us; the supply spikes to about 490 uA at release, runs at 30 to 50 uA while the filter is held and 80 to 120 uA with clock ripple in operation. `token_errors` read 0 of 277 clocks at tt, slow and fast.

## 81. pd while vdd rises

The setting latches of `riesine_setting` are transparent only while `pd` is high, and the three release flip-flops are set only by `pd`, so a supply that rises with `pd` low leaves the cutoff setting and the logic's reset at whatever state the latches and flip-flops power up in. No bench of the project ramps vdd; each starts with vdd up and `pd` high, or holds no setting. The fix is a condition of use rather than a change to the circuit: both pin tables and datasheet section 4 require `pd` high while vdd rises and until vdd is within its range (review table R28). A power-on reset on the always-on rail would remove the condition and is not built.

## 82. Clean-clone CI run of commit d0bc557

Commit d0bc557 changed documents only. `.ci/run` on a clean clone of it (empty HOME, CI=true, `shared/` copied read-only beside it, 8 cores, -j 5 from 23601 MiB available, nothing else of the project's running) ended SIGNOFF PASS on `signoff/riesine.toml` (26 of 26 rows, 3 of 3 faults caught) and on `signoff/riesine_array.toml`, in 103 minutes 33 seconds of wall time and 393 CPU-minutes of user time (4.8 of system). The specification rows took 5343 s and the faults 661 s (4366 s and 658 s in the b01627c run of section 79). Its `spec/values.csv` gives every figure of the README's table to the last printed digit, and the faults were caught with the same figures (24.3 to 26.4 degrees, 59 failures, 34.1 to 34.4 dB). The top runs took 4732, 5301 and 4891 s of analysis at tt, slow and fast, about a quarter more than the 3809, 4342 and 4071 s of the b01627c run on the same netlists; the cause was not traced. At this speed the run leaves about 16 minutes to the platform's 120-minute limit.

The top runs of this run were plotted with `riesine_tools.plot_top` at fast, the corner closest to failing for lag (25.9 deg) and wake-up (40.77 us), and at slow. At fast they show what section 80 describes. At slow, `pd` falls at 2 us and `sine` dips about 20 mV and is back at 0.9 V by about 8 us. Then comes a small step when the buffer output opens at about 16.5 us of bench time, and a 0.80 to 1.00 V swing. The supply current swings about +-25 uA on the clock edges in the first 2 us of power-down, while the logic rail is dead. `token_errors` read 0 of 277 clocks at tt, slow and fast.
