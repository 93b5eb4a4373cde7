# Riesine Datasheet

## 1. Description

Riesine is the sine stimulus of a battery-management chip that measures cell impedance by spectroscopy. It delivers a 200 mV peak-to-peak sine centred at 0.9 V from 4.77 Hz to 39.06 kHz off a 5 MHz clock, and a digital cosine that is high while the sine rises, for the synchronous demodulator. It is built from SKY130 1.8 V devices.

A one-hot token steps up and down 33 taps of a string of 1000 res_high_po units whose taps follow a half sine between `refh` (1.0 V) and `refl` (0.8 V). One walk up and down is 64 steps, so the output frequency is 5 MHz / (64 M) with M = 2^(div+1). The selected tap drives `dac` through a transmission gate. A gm-C Butterworth biquad removes the staircase, and a two-stage Miller buffer drives the electrode, 20 kOhm parallel 100 pF to 0.9 V. The slope of the token is the cosine, so the cosine leads the sine by half a step plus the phase of the filter and buffer.

The figure below shows the sine, the `dac` staircase and the cosine at 39.06 kHz after release from power-down (top bench, tt, extracted array, clean-clone CI run of commit b01627c).

![Sine and cosine at 39.06 kHz](riesine_top.png)

Every figure in this document names the run that made it and says whether it comes from the model, the schematic or the extracted layout. The string and switch array is drawn and extracted with its capacitances. The other blocks are schematic.

## 2. Pins

The macro has the pins below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| clk | input | 5 MHz clock |
| pd | input | power-down, high for off; must be high while vdd rises and until vdd is within its range, because the cutoff setting and the logic's reset are taken only in power-down |
| div[3:0] | input | divider code, M = 2^(div+1), codes 14 and 15 act as 13; may change while running and is taken at the next step |
| fsel[1:0] | input | filter cutoff, 200 Hz × 10^fsel; taken only while `pd` is high and held while it is low, so a change during operation takes effect after the next power-down |
| refh, refl | analog input | string ends, 1.0 V and 0.8 V |
| ibias | analog input | 1 uA sourced into an NMOS diode |
| sine | analog output | 0.9 V ± 100 mV into 20 kOhm parallel 100 pF to 0.9 V; high impedance in power-down and until about 3 us after the filter's start hold opens |
| cosine | output | high while the sine rises; it rises three clocks after `pd` falls and stays high through the 64-clock wait, so its first valid edge is its first fall, 64 + 15 M clocks after it rises (19.25 us after release at div 0, top bench at tt, slow and fast, clean-clone CI run of commit b01627c) |

## 3. Electrical Characteristics

The table below gives each characteristic at the three sign-off corners. Minimum and maximum are the smallest and largest of the corners, and typical is tt. Unless a row says otherwise, the output runs at 39.06 kHz (div 0) with the 200 kHz cutoff (fsel 3). The corners are slow (ss, 1.62 V, -40 C, resistors and capacitors high), tt (1.8 V, 27 C) and fast (ff, 1.98 V, 125 C, resistors and capacitors low).

| Characteristic | Min | Typ | Max | Limit | Source and bench |
|---|---|---|---|---|---|
| Output frequency (div 0) | | 39.062 kHz | | 39.0 to 39.125 kHz | extracted array, top |
| Output amplitude, peak-to-peak | 200.3 mV | 200.3 mV | 201.0 mV | 190 to 210 mV | extracted array, top |
| Cosine lead over the sine (div 0) | 22.9 deg | 24.4 deg | 25.9 deg | 8 to 35 deg | extracted array, top |
| Wake-up, release to the first settled period | 40.6 us | 40.7 us | 40.8 us | at most 60 us | extracted array, top |
| Active power | | 136.3 uW | | at most 360 uW | extracted array, top |
| Power-down current, 125 C | | | 0.306 uA | at most 5 uA | extracted array, top (fast); standard cells from the kit's netlists, without junction areas or wiring, so their leakage and wiring load are not included |
| Output offset, 3 sigma, -40 to 125 C | | | 12.21 mV | within 15 mV | extracted array, offset, 30 samples |
| Tap error, 3 sigma of the span | | 0.0545 % | | within 0.1 % | extracted array, taps, 30 samples |
| Buffer phase margin | 51.4 deg | 59.7 deg | 66.6 deg | at least 45 deg | schematic, buffer_loop |
| Filter peaking | 0.29 dB | 0.29 dB | 0.62 dB | at most 1.0 dB | schematic, filter |
| SFDR, 16 periods, 30 mismatch samples | 61.31 dB | | 62.73 dB | at least 50 dB | model, model_sfdr (tt) |
| Model amplitude against transistors | -0.075 % | -0.075 % | +0.059 % | within 2 % | model and extracted array, agreement |

The SFDR row is judged over 30 mismatch samples at tt, so its minimum and maximum are over the samples. Section 7 gives the model and its worst spurs.

## 4. Power-Down and Wake-Up

While `pd` is high the string is open at `refh`, the bias mirror is off with every mirror gate on its rail, the buffer output is high impedance, the logic rail is cut by its header and the cosine is held low. `pd` must be high while vdd rises and until vdd is within its range, because the cutoff setting and the logic's reset are taken only in power-down; with `pd` low from power-up neither is defined. Three always-on flip-flops set by `pd` hold the logic in reset and the cosine low for three clocks after `pd` falls. The ring then waits on the middle tap for 64 clocks while the filter settles, so at 39.06 kHz the first period ends about 39 us after release.

Each OTA holds its output on its input until its bias, its mirrors and the output flip of the selected setting conduct. The buffer output stays high impedance until about 3 us after that hold opens, so the electrode rests on its own 0.9 V bias meanwhile. The table below gives the wake bench's figures with tap 16 held (extracted array, clean-clone CI run of commit b01627c).

| fsel | Hold opens after release (us) | Excursion from the held tap (mV) | Settled within 1 mV (us) |
|---|---|---|---|
| 3 | 9.1 / 10.8 / 7.3 | -14.3 / -20.4 / +22.2 | 12.1 / 14.9 / 10.6 |
| 2 | 18.0 / 21.0 / 15.0 | -14.2 / -20.0 / -14.4 | 40.4 / 41.6 / 38.5 |
| 1 | 265 / 318 / 212 | -14.3 / -20.1 / +19.6 | 709 / 698 / 702 |
| 0 | 1612 / 2161 / 1004 | -14.3 / -20.1 / +20.0 | 1615 / 2165 / 2056 |

The figures are at tt / slow / fast. The power-down current is read at the fast corner over the last 2 us of 8 us of the first power-down and of 12 us after a re-entry from operation.

## 5. Filter Settings

The biquad's capacitor banks nest, so the 200 kHz setting uses the fixed plates alone and each lower setting adds banks, with C1 twice C2 in every bank. The 200 kHz setting has its own fast path in each OTA. The table below gives the cutoffs with each biquad driving the output buffer and the electrode load (schematic, filter bench of the clean-clone CI run of commit b01627c).

| fsel | Cutoff | Transconductance | C1, C2 | Cutoff at tt, slow, fast |
|---|---|---|---|---|
| 0 | 200 Hz | 8.9 nS | 10.5 pF, 5.1 pF | 218.0, 239.4, 178.8 Hz |
| 1 | 2 kHz | 89 nS | 11.8 pF, 5.8 pF | 1.999, 2.228, 1.845 kHz |
| 2 | 20 kHz | 889 nS nominal, 961 nS at tt | 13.38 pF, 6.55 pF | 19.04, 21.13, 17.94 kHz |
| 3 | 200 kHz | about 4.4 uS | 5.67 pF, 2.70 pF | 196.0, 204.3, 193.7 kHz |

The figure below shows the four responses at tt (schematic, filter bench of the same run). Above 1 MHz every setting passes about -25 to -30 dB through the capacitor resistors and the OTA outputs, so the staircase images at 63 f and 65 f are attenuated by the filter only where they fall below that floor.

![Filter responses](riesine_filter.png)

The cosine lead depends on the setting and the output frequency. The README gives the recommended `fsel` for each `div` code with its attenuation and lead.

## 6. Blocks

Each block is one subcircuit in `spice/`. The table below gives its main sizes and the testbench that judges it.

| Cell | Contents | Testbench |
|---|---|---|
| riesine_array | drawn (`scripts/draw_array.tcl`), 1000 units of 5.73 by 3.5 um (about 271 kOhm at tt), 33 lvt transmission gates onto `dac`, a 480 um pfet_01v8 power-down switch at `refh` with its n-well on `refh` | taps |
| riesine_ota | nfet_01v8_lvt followers into a PMOS pair with triode degeneration whose gate follows the pair's common source, current division for 8.9, 89 and 889 nS, and a separate fast path of about 4.4 uS for the 200 kHz setting | filter |
| riesine_biquad | OTA1 and OTA2, nested cap_mim_m3_1 banks switched at their ground-side plate, fsel decode | filter, offset |
| riesine_buffer | 60/2 um nfet_01v8 input pair, 160 um lvt output device under a pfet_01v8_hvt power-down switch, 3.8 pF Miller capacitor with a 32 kOhm zero resistor | buffer_loop |
| riesine_bias | nfet_01v8 mirror of `ibias`, 1 uA to each OTA and 2 uA to the buffer | buffer_loop |
| riesine_logic | 14-bit divider, 33-tap ring and slope from `rtl/riesine_logic.sv`, 295 sky130_fd_sc_hd cells after buffering to the library's slew and load limits | logic, flow, top |
| riesine_setting | two sky130_fd_sc_hd__dlxtp_1 latches on the always-on supply that pass `fsel` only while `pd` is high | fsel_change |
| riesine | 5 um pfet_01v8_hvt header and 9.1 pF of decoupling on the logic rail, release synchroniser, cosine clamp, wire load estimates outside the drawn array | top |

The figure below shows the drawn string and switch array (`make array-plot` from the layout that `make array-layout` builds).

![Drawn array](riesine_array.png)

## 7. Real-Number Model

`rtl/riesine_model.sv` has the macro's digital pins and a real `sine` output. It runs `rtl/riesine_logic.sv` for the token and the slope behind the same three-clock release synchroniser, and it advances the analog path once a clock in eight sub-steps:

1. `dac` relaxes exactly towards the selected tap's voltage with the tap's source resistance on the node capacitance of `dac`.
2. The biquad takes the mean of `dac` over the sub-step as a held input and advances by the exact solution of its two state equations, with each OTA's gm scaled by a table against differential input and common mode.
3. A share of the input equal to the biquad's response at the staircase images passes to its output.
4. The buffer follows its static curve through one pole.

In power-down the model holds `sine` at 0.9 V, and after release it keeps the filter on `dac` for the start hold of the selected setting and the buffer off for 3 us more.

The table below lists the parameters that the model's command benches extract at their own corner and sample before every run, and their values at tt without mismatch (`signoff sim signoff/riesine.toml model_sfdr --corner tt --samples 0`).

| Parameter | From | Value at tt |
|---|---|---|
| Tap voltages and source resistances | `benches/model_taps.sp`, extracted array | 0.80007 V to about 1.0 V, 5.1 to 75.7 kOhm |
| `dac` node capacitance | `benches/model_taps.sp` with every tap off, plus the OTA input from `benches/model_filter.sp` | 0.107 pF |
| Biquad DC gain, ω0, Q and image floor at 200 kHz | `benches/model_filter.sp`, AC | 0.9926, 136.7 kHz, 0.794, 0.042 |
| OTA gm against differential input and common mode | `benches/model_blocks.sp`, DC sweep | within 2.2 % over ±0.1 V and 0.8 to 1.0 V |
| Buffer static curve and pole | `benches/model_blocks.sp` and `benches/model_filter.sp` | 0.17 mV offset at 0.9 V, pole at 1.80 MHz |

The other settings keep their designed cutoff and Q, and the start hold times keep the wake bench's typical figures, because no block run of the model measures them. ω0 and Q are chosen so that the biquad's response at 39.06 kHz is exact, so the model's response between 100 kHz and 1 MHz is second order, not the circuit's.

The figure below shows the model's spectrum at tt for the first mismatch sample of the model_sfdr bench in the clean-clone CI run of commit b01627c (model, parameters from the extracted array and schematic blocks). The worst spur is the staircase image at 63 f, with the third harmonic from the tap delays next.

![Model spectrum](riesine_spectrum.png)

One long transistor run of the analog path at tt (`make model-compare`, 16 periods after 4 to settle, extracted array) read 58.5 dB of SFDR, set by the second harmonic at -58.5 dBc, against 62.2 dB for the model from the same corner's block runs. The model is therefore about 4 dB optimistic at tt and misses the transistors' second harmonic (design notes 71).

## 8. Logic and Flow

`rtl/riesine_logic.sv` is mapped to sky130_fd_sc_hd by Yosys and buffered by OpenROAD's resizer for the transistor benches (`make logic`). `scripts/run_flow.py` takes the same RTL through the stock OpenROAD flow (platform sky130hd, `flow/riesine_logic/`) to a routed block and times it at the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners with a 5 % derate. The table below gives its results (flow bench).

| Figure | Result | Limit |
|---|---|---|
| Worst setup slack, 200 ns clock | 156.6 ns | at least 0 ns |
| Worst hold slack | 0.216 ns | at least 0 ns |
| Detailed-route violations | 0 | 0 |

The logic's own testbench runs the RTL, the mapped netlist and the real-number model in Icarus, with every `div` code, power-down, forced ring states and a check for unknown outputs.

## 9. Views Delivered

The table below lists the views of the macro.

| View | File | Built by |
|---|---|---|
| Schematic | `spice/*.spice` | hand-written, `spice/riesine_array.spice` by `scripts/gen_array.py` |
| Logic RTL | `rtl/riesine_logic.sv` | hand-written |
| Logic netlist | `build/logic/riesine_logic.spice` | `make logic` |
| Array layout | `build/array/riesine_array.gds` | `make array-layout` |
| Routed logic block | `build/flow/` | `python3 scripts/run_flow.py` |
| Real-number model | `rtl/riesine_model.sv` with a parameter file | model benches, `riesine_tools/model_parameters.py` |
| Testbenches | `benches/`, `tests/` | hand-written |

## 10. Verification

Each row of the specification is printed by one testbench of `signoff/riesine.toml` at the corners of section 3, and `signoff run` judges it. The offset, tap and SFDR rows use 30 fixed-seed mismatch samples at the typical corner, the offset row at -40, 27 and 125 C. The top testbench runs the whole circuit with the logic as kit cells and real clock edges, from power-down on a dead logic rail (8 us at the fast corner, 2 us elsewhere) through the 64-clock wait and two output periods. The testbench compares every select line and the slope with the RTL after each clock and prints the count of differing clocks as `token_errors`, which a row of the project's own holds at 0 at every corner.

Every figure of sections 3 to 8 but the model's parameter table comes from the clean-clone CI run of commit b01627c (`.ci/run`, SIGNOFF PASS on both configurations, 86 minutes 13 seconds on 8 cores with five jobs), and so do the plots. Its circuits, benches and scripts are those of the earlier runs on commits 9f44a40 and 9f2773e.
