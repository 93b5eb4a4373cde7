# Riesine Datasheet

## 1. Description

Riesine generates a 200 mV peak-to-peak sine centred at 0.9 V from 4.77 Hz to 39.06 kHz off a 5 MHz clock, and a digital cosine that is high while the sine rises. A one-hot token steps up and down 33 taps of a string of 1000 res_high_po units whose taps follow a half sine between `refh` and `refl`. One walk up and down is 64 steps, so the output frequency is 5 MHz / (64 M) with M = 2^(div+1). A gm-C Butterworth biquad removes the staircase and a two-stage Miller buffer drives the electrode. All figures in this document come from schematic simulations, with the string array schematic or extracted as each says, and name their testbench. The state of every specification row is given in the README.

## 2. Pins

The macro has the pins below. Digital inputs other than `clk` and `pd` are static.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| clk | input | 5 MHz master clock |
| pd | input | power-down, high for off |
| div[3:0] | input | divider code, M = 2^(div+1), codes 14 and 15 act as 13 |
| fsel[1:0] | input | filter cutoff, 200 Hz × 10^fsel |
| refh, refl | analog input | string ends, 1.0 V and 0.8 V |
| ibias | analog input | 1 uA sourced into an NMOS diode |
| sine | analog output | 0.9 V ± 100 mV into 20 kOhm parallel 100 pF to 0.9 V |
| cosine | output | high while the sine rises |

## 3. Blocks

Each block is one subcircuit in `spice/`. The table below gives its main sizes and the testbench that judges it.

| Cell | Contents | Testbench |
|---|---|---|
| riesine_array | drawn (`scripts/draw_array.tcl`), 1000 units of 5.73 by 3.5 um (about 271 kOhm at tt), 33 lvt transmission gates onto `dac`, a 480 um pfet_01v8 power-down switch at `refh` with its n-well on `refh` | taps |
| riesine_ota | nfet_01v8_lvt followers into a PMOS pair with triode degeneration whose gate follows the pair's common source, current division for 8.9, 89 and 889 nS, and a separate fast path of about 4.4 uS for the 200 kHz setting | filter |
| riesine_biquad | OTA1 and OTA2, nested cap_mim_m3_1 banks switched at their ground-side plate, fsel decode | filter, offset |
| riesine_buffer | 60/2 um nfet_01v8 input pair, 160 um lvt output device under a pfet_01v8_hvt power-down switch, 3.8 pF Miller capacitor with a 32 kOhm zero resistor | buffer_loop |
| riesine_bias | nfet_01v8 mirror of `ibias`, 1 uA to each OTA and 2 uA to the buffer | buffer_loop |
| riesine_logic | 14-bit divider, 33-tap ring and slope from `rtl/riesine_logic.sv`, 295 sky130_fd_sc_hd cells after buffering to the library's slew and load limits | logic, top |
| riesine | 5 um pfet_01v8_hvt header and 9.1 pF of decoupling on the logic rail, release synchroniser, cosine clamp, wire load estimates outside the drawn array | top |

The filter settings are given below. The 200 kHz setting has its own fast path because the 889 nS path cannot be both fast and well matched at its current. The capacitor banks nest, so the 200 kHz setting uses the fixed plates alone and each lower setting adds banks, with C1 twice C2 in every bank and the fixed C2 plate 5 % short of half the fixed C1 plates, which lowers the peaking of the 200 kHz setting. The cutoffs are from the filter testbench with each biquad driving the output buffer and the electrode load (schematic, filter bench of the clean-clone CI run of commit d06830a; design notes 56).

| fsel | Cutoff | Transconductance | C1, C2 | Cutoff at tt, slow, fast (filter) |
|---|---|---|---|---|
| 0 | 200 Hz | 8.9 nS | 10.5 pF, 5.1 pF | 210.0, 230.5, 171.5 Hz |
| 1 | 2 kHz | 89 nS | 11.8 pF, 5.8 pF | 1.921, 2.142, 1.774 kHz |
| 2 | 20 kHz | 889 nS nominal, 961 nS at tt | 13.38 pF, 6.55 pF | 18.94, 21.00, 17.85 kHz |
| 3 | 200 kHz | about 4.4 uS | 5.67 pF, 2.70 pF | 196.0, 204.3, 193.7 kHz |

## 4. Power-down and Start

While `pd` is high the string is open at `refh`, the bias mirror is off with every mirror gate on its rail, the buffer output is high impedance, the logic rail is cut by its header and the cosine is held low. Three always-on flip-flops set by `pd` hold the logic in reset and the cosine low for three clocks after `pd` falls. The ring then waits on the middle tap for 64 clocks while the filter settles, so at 39.06 kHz the first period ends about 39 us after release.

## 5. Verification

Each row of the specification is printed by one testbench of `signoff/riesine.toml` at the corners below, and `signoff run` judges it.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | nominal |
| slow | ss | 1.62 V | -40 C | high |
| fast | ff | 1.98 V | 125 C | low |

The offset and tap rows use 30 fixed-seed mismatch samples at the typical corner, the offset row at -40, 27 and 125 C. The top testbench runs the whole circuit with the logic as kit cells and real clock edges, from power-down on a dead logic rail (32 us at the fast corner, 2 us elsewhere) through the 64-clock wait and two output periods. ngspice's error control takes steps of several hundred picoseconds through the cells' switching after a clock edge and can lose a flip-flop state there, so the bench clock adds a time point every 0.25 ns through each rising edge and every 0.5 ns up to 5 ns after it, and every 0.25 ns through each falling edge and every 0.5 ns up to 3 ns after it, while the logic runs. The testbench compares every select line and the slope with the RTL after each clock and prints the count of differing clocks as `token_errors`. Its post script fails the run if that count is not 0.
