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

## 24. Top bench cost and the settled period

The top bench was first run with the logic exact (section 22 netlist, `benches/bench_clock.spice`) over a 68 us sequence after release, with 32 us of power-down before release and a second 32 us power-down after operation at the fast corner. Each corner ran alone in ngspice with six to nine runs sharing the 8 cores. The table gives ngspice's `rusage` figures.

| Corner | Simulated | CPU s | Time points | Newton iterations | token_errors |
|---|---|---|---|---|---|
| tt | 70 us | 4964 | 34822 | 172778 | 0 |
| slow | 70 us | 5841 | 37421 | 209505 | 0 |
| fast | 132 us | 6540 | 47029 | not printed | 0 |

Every time point costs about five Newton iterations, and loading the 3540 transistors of the logic takes three quarters of the analysis time (a 5 us profile at tt: 154 s of load in 209 s). The clock's extra time points account for about a quarter of the logic's cost (logic alone over 18 us at tt: 913 s with them, 688 s with the plain clock, 812 s with corners every 1 ns instead of every 0.5 ns), and ngspice's `bypass` saved 5 %. 8 us of power-down at the fast corner cost 209 s, so each power-down phase of 32 us costs about 14 CPU-minutes.

The first post read 38.2 kHz at tt, because it took the frequency over two periods that began at the first upward crossing after the wait, where the sine leaves a flat midline early. The settled period is now the one between the first two downward crossings after the wait, which are about 27 and 53 us after release, so the run stops 56 us after release. On the runs above this reads 39.0625 kHz at every corner. The second power-down entry was dropped from the bench for its cost. With both changes a top run is estimated at 70 to 80 CPU-minutes, still about twice the 40 CPU-minutes aimed for, and `minutes` is 110.
