# Riesine

Riesine is a sine-stimulus macro for the cell-impedance spectroscopy of an automotive battery-management chip, built from SKY130 1.8 V devices. It delivers a 200 mV peak-to-peak sine centred at 0.9 V from 4.77 Hz to 39.06 kHz off a 5 MHz clock, and a digital cosine for the synchronous demodulator. A clock divider steps a one-hot token up and down 33 taps of a half-sine-weighted string of 1000 res_high_po units between 0.8 V and 1.0 V. A gm-C Butterworth biquad smooths the staircase and a Miller buffer drives 20 kOhm parallel 100 pF. The slope of the token is the cosine.

```
 clk ─► divider ─► token ring (33 one-hot + slope) ─┬─► cosine
 div[3:0]  (14 b)        │ 33 sel / sel_n           │
                         ▼                          │
 refh ─┬─[1000 × res_high_po, half-sine taps]─┬─ refl
       └──────── 33 transmission gates ───────┘
                         │ dac
                         ▼
 fsel[1:0] ─► gm-C biquad (OTA1, OTA2, C1 ≈ 2 C2) ─► Miller buffer ─► sine
 ibias ─► bias mirror ─► OTAs, buffer          pd ─► synchroniser, header, switches
```

## 1. Results

The table below gives the state of every row of the specification and of the project's own rows. The string and switch array is drawn (`doc/riesine_array.png`), and every bench of `signoff/riesine.toml` that holds the array simulates its capacitance-extracted netlist, while the other blocks are schematic. The figures come from the clean-clone run of `.ci/run` on commit b01627c (empty HOME, CI=true, 8 cores, -j 5 chosen from the memory available, nothing else running), which ended SIGNOFF PASS on `signoff/riesine.toml` (26 of 26 rows, 3 of 3 faults caught) and on `signoff/riesine_array.toml`, and took 86 minutes 13 seconds of wall time and 312 CPU-minutes of user time (3.9 of system). The run on commit 782dc30, whose circuits, benches and scripts are the same and whose logic testbenches had their helpers inline, read every figure of the specification rows to the last printed digit as well (85 minutes 59 seconds, 296 CPU-minutes; design notes 78 and 79). So did the run on commit d0bc557, which changed documents only (103 minutes 33 seconds, 393 CPU-minutes; design notes 82).

| Row | Limit | Result | Source, bench and corners | State |
|---|---|---|---|---|
| sine_frequency | 39.0 to 39.125 kHz | 39.062 kHz (tt) | extracted array, top, tt | met |
| sine_amplitude | 190 to 210 mV | 200.3 (tt), 200.8 (slow), 201.0 (fast) | extracted array, top, tt slow fast | met |
| cosine_lag | 8 to 35 deg | 24.4 (tt), 22.9 (slow), 25.9 (fast) | extracted array, top, tt slow fast | met |
| wake_up | at most 60 us | 40.7 (tt), 40.6 (slow), 40.8 (fast) | extracted array, top, tt slow fast | met |
| powerdown_current | at most 5 uA | 0.279 uA after 8 us of the first entry, 0.306 uA 12 us after the re-entry (fast); 0.285 and 0.319 uA 4 us earlier | extracted array, top, fast; standard cells from the kit's netlists, without junction areas or wiring, so their leakage and wiring load are not included | met |
| active_power | at most 360 uW | 136.3 uW (tt) | extracted array, top, tt | met |
| output_offset | 3 sigma within 15 mV | +11.12 / -10.95 mV at -40 C, +11.03 / -10.21 at 27 C, +12.21 / -9.17 at 125 C | extracted array, offset, tt, 30 samples at each temperature | met |
| tap_error | 3 sigma within 0.1 % of span | -0.0545 % (tt) | extracted array, taps, 30 samples | met |
| buffer_stability | at least 45 deg | 59.7 (tt), 66.6 (slow), 51.4 (fast) | schematic, buffer_loop | met |
| filter_stability | at most 1.0 dB | 0.29 (tt), 0.29 (slow), 0.62 (fast) | schematic, filter | met |
| cutoff_200hz (stretch) | 150 to 250 Hz | 218.0 (tt), 239.4 (slow), 178.8 (fast) | schematic, filter | met at tt, slow and fast, fails at the crossings in `signoff/pending` |
| sfdr, sfdr_stretch (stretch) | at least 50 dB, 60 dB | 61.31 to 62.73 dB over 30 samples (tt) | model from the extracted array and schematic blocks, model_sfdr, tt, 30 samples | met, met |
| model_agreement | within 2 % | -0.075 (tt), +0.059 (slow), -0.040 (fast) | model against the extracted array and schematic blocks, agreement, tt slow fast | met |
| logic_bench | 0 failures | 0 | logic (Icarus, RTL, mapped netlist and the model, OpenSTA limits) | met |
| flow_setup_slack, flow_hold_slack, flow_route | at least 0 ns, 0 violations | 156.647 ns, 0.216 ns, 0 | stock OpenROAD flow, flow, slow and fast Liberty | met |
| token_errors (project) | 0 clocks | 0 of 277 at tt, slow and fast | extracted array, top | met |
| reference_settled (project) | within 0.5 % | +0.0008 (tt), +0.0013 (slow), +0.0004 (fast) | extracted array, agreement | met |
| wake_excursion (project) | within 25 mV | fsel 3: -14.3 / -20.4 / +22.2; fsel 2: -14.2 / -20.0 / -14.4; fsel 1: -14.3 / -20.1 / +19.6; fsel 0: -14.3 / -20.1 / +20.0 (tt / slow / fast) | extracted array, wake | met |
| wake_drift (project) | at most 0.5 mV | at most 0.0025 mV at fsel 1 to 3; 0.011 / 0.056 / 0.215 mV at fsel 0 | extracted array, wake | met |
| wake_settle_200khz, _20khz, _2khz, _200hz (project) | 20, 200, 2000, 20000 us | 12.1 / 14.9 / 10.6, 40.4 / 41.6 / 38.5, 709 / 698 / 702, 1615 / 2165 / 2056 us | extracted array, wake, fsel 3, 2, 1, 0 | met |
| fsel_held, fsel_change (project) | fsel 3 held, within 5 mV | 3 held; +0.007 / +0.010 / +0.004 mV | extracted array, fsel_change | met |

The wake bench of that run (extracted array) holds tap 16 and runs 40 us at fsel 3, 300 us at fsel 2, 3 ms at fsel 1 and 6 ms at fsel 0 after release; its start hold opened 9.1 / 10.8 / 7.3 us, 18.0 / 21.0 / 15.0 us, 265 / 318 / 212 us and 1612 / 2161 / 1004 us after release at fsel 3 to 0 at tt / slow / fast (design notes 59 and 65). The drawn array passes DRC (KLayout and Magic), LVS and extraction and reads a tap error of -0.0545 % (3 sigma, 30 samples, extracted) in `signoff run signoff/riesine_array.toml`. The filter settings read 196.0 / 204.3 / 193.7 kHz, 19.04 / 21.13 / 17.94 kHz, 1.999 / 2.228 / 1.845 kHz and 218.0 / 239.4 / 178.8 Hz at tt / slow / fast (schematic, filter bench of that run). The frequency is read by a sine fit over the settled span (design notes 54). The top bench compares every select line and the slope with the RTL after each clock, and the `token_errors` row fails a corner where any clock differs. One top run took 63.5, 72.4 and 67.9 CPU-minutes of analysis at tt, slow and fast in that run (61.4, 70.4 and 64.9 in the 782dc30 run), against the 40 that the top-bench budget asks for (pending, `top_runtime`). In that run the buffer compensation fault was caught by `buffer_stability` (24.3 to 26.4 degrees), the string fault `array_tap_spacing` by `sfdr` (34.1 to 34.4 dB over the 30 samples) and the RTL fault `logic_step_halved` by `logic_bench` (59 failures), and the array's tap fault by LVS in `signoff/riesine_array.toml`. `make model-compare` read 58.5 dB of SFDR on transistors at tt against the model's 62.2 dB (design notes 71).

## 2. Pins and settings

The macro has the pins below.

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, ground |
| clk | input | 5 MHz clock |
| pd | input | power-down, high for off; must be high while vdd rises and until vdd is within its range, because the cutoff setting and the logic's reset are taken only in power-down |
| div[3:0] | input | divider code, output frequency 5 MHz / (64 M) with M = 2^(div+1), codes 14 and 15 act as 13; may change while running, taken at the next step |
| fsel[1:0] | input | filter cutoff, 200 Hz x 10^fsel; taken only while `pd` is high and held while it is low, so a change during operation takes effect after the next power-down |
| refh, refl | analog input | string ends, 1.0 V and 0.8 V |
| ibias | analog input | 1 uA into an NMOS diode |
| sine | analog output | 0.9 V +- 100 mV into 20 kOhm parallel 100 pF to 0.9 V; high impedance in power-down and until the filter's start hold opens |
| cosine | output | high while the sine rises; it rises when the logic leaves reset, three clocks after `pd` falls, and stays high through the 64-clock wait, so its first valid edge is its first fall, 64 + 15 M clocks after it rises (19.25 us after release at div 0, top bench at tt, slow and fast, clean-clone CI run of b01627c) |

The cosine lag is about half a step plus the phase of the filter and buffer at the output frequency, so it depends on the setting. The table below gives the recommended `fsel` for each `div` code, the lowest cutoff whose lag stays within 8 to 35 degrees at tt, slow and fast, with its attenuation and lag (schematic, `make lag-table` on commit 9cbced6's netlists, which runs `signoff sim benches/lag.toml lag` at the three corners). At fsel 3 and div 0 the method reads 24.85, 23.02 and 26.69 degrees against the top bench's 24.4, 22.9 and 25.9. Five codes have no setting inside the window at every corner.

| div | Frequency | fsel | Cutoff | Attenuation tt (dB) | Attenuation over corners (dB) | Lag tt (deg) | Lag over corners (deg) | Image at 63 f, tt (dB) | Note |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 39.06 kHz | 3 | 200 kHz | -0.10 | -0.16 to -0.06 | 24.9 | 23.0 to 26.7 | 32.7 |  |
| 1 | 19.53 kHz | 3 | 200 kHz | -0.03 | -0.04 to -0.02 | 13.7 | 12.8 to 14.6 | 31.2 |  |
| 2 | 9.766 kHz | 3 | 200 kHz | -0.01 | -0.01 to 0.00 | 8.2 | 7.8 to 8.7 | 23.0 | no setting inside 8 to 35 deg, lag below |
| 3 | 4.883 kHz | 2 | 20 kHz | -0.10 | -0.12 to -0.08 | 28.2 | 25.7 to 30.2 | 56.4 |  |
| 4 | 2.441 kHz | 2 | 20 kHz | -0.03 | -0.04 to -0.02 | 15.3 | 14.1 to 16.2 | 41.2 |  |
| 5 | 1.221 kHz | 2 | 20 kHz | -0.01 | -0.01 to -0.01 | 9.0 | 8.4 to 9.5 | 26.8 |  |
| 6 | 610.4 Hz | 1 | 2 kHz | -0.20 | -0.20 to -0.17 | 34.0 | 30.6 to 36.7 | 65.0 | no setting inside 8 to 35 deg, lag above |
| 7 | 305.2 Hz | 1 | 2 kHz | -0.06 | -0.06 to -0.04 | 17.9 | 16.3 to 19.1 | 51.5 |  |
| 8 | 152.6 Hz | 1 | 2 kHz | -0.02 | -0.02 to 0.01 | 10.3 | 9.5 to 10.9 | 35.2 |  |
| 9 | 76.29 Hz | 1 | 2 kHz | 0.00 | 0.00 to 0.02 | 6.5 | 6.2 to 6.9 | 19.3 | no setting inside 8 to 35 deg, lag below |
| 10 | 38.15 Hz | 0 | 200 Hz | -0.02 | -0.02 to 0.24 | 19.2 | 17.9 to 22.5 | 44.7 |  |
| 11 | 19.07 Hz | 0 | 200 Hz | -0.01 | -0.01 to 0.17 | 10.9 | 10.3 to 13.1 | 31.5 |  |
| 12 | 9.537 Hz | 0 | 200 Hz | 0.00 | 0.00 to 0.08 | 6.9 | 6.5 to 8.3 | 19.1 | no setting inside 8 to 35 deg, lag below |
| 13 | 4.768 Hz | 0 | 200 Hz | 0.00 | 0.00 to 0.02 | 4.8 | 4.7 to 5.7 | 7.5 | no setting inside 8 to 35 deg, lag below |

The attenuation is printed positive below the setting's DC gain, so a negative figure is a little peaking. The fsel 0 rows come from netlists before the 8.9 nS flip's start was mended (design notes 65), which added a 1 pF capacitor on the flip's diode node; its pole near 7 kHz was not run through the lag bench.

## 3. Set-up

The project needs ngspice, Yosys, OpenROAD with OpenSTA, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with venv, and the sign-off command `signoff`, all on the machine image, and the SKY130 kit under `$PDK_ROOT`. Two commands cover daily use:

| Command | What it does |
|---|---|
| `make top` | the main job: the whole circuit at 39.06 kHz at the typical corner (`signoff sim signoff/riesine.toml top --corner tt`), printing its figures and plotting sine, cosine and supply current to `build/top_tt.png` |
| `make test` | the tests: measurement code, the logic testbench on RTL and mapped netlist, the logic around the real-number model, and the netlist converter |

`.ci/run` runs the tests, builds everything from source (`make all`), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. A top run holds about 3.2 GB, the largest run, so before each configuration `.ci/run` reads MemAvailable and passes `signoff run` one job for each 3.5 GB available, never more than five (seven jobs made the top runs about a third slower, design notes 67 and 73), never more than `nproc` and at least one, and prints what it read and chose. Nothing heavy should run beside CI. One top-bench run took 63.5 to 72.4 CPU-minutes in the clean-clone CI run of b01627c and 78.9 to 88.3 in that of d0bc557, whose whole run took 103 minutes 33 seconds (design notes 82); a top run is bounded at 200 by the configuration. `.ci/run` ends, also when a step fails, with its wall time and the user and system CPU time of everything it ran. `make top` builds the logic and the array layout that it simulates before it starts. Five make targets run outside CI: `make logic-qualify` runs the logic alone against its RTL at the three corners, `make crossings` runs the block benches at the corner crossings, `make lag-table` writes the recommended setting for each `div` code (section 2), `make model-compare` runs 21 periods of the analog path on transistors at tt and prints their SFDR beside the model's, and `make array-plot` draws `doc/riesine_array.png` from the built layout. `python3 -m riesine_tools.plot_datasheet build/signoff/riesine RUN_NAME` writes the datasheet's other plots from a sign-off run.

## 4. Sign-off

The project's sign-off is the `signoff` command. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met and every part is built, `signoff run signoff/riesine.toml` ends SIGNOFF OPEN, and `signoff/pending` lists each open row and part with its reason.

## 5. Contents

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `riesine_array.spice` is written by `scripts/gen_array.py` |
| `scripts/draw_array.tcl` | Magic script that draws the string and switch array into `build/array/` |
| `scripts/check_model_bins.py` | runs ngspice's model parameter checks on every MOSFET geometry of `spice/` at tt, ss and ff, -40, 27 and 125 C (part of `make test`) |
| `rtl/riesine_logic.sv` | divider, token ring and slope, mapped to sky130_fd_sc_hd and buffered to the library's limits by `make logic` |
| `rtl/riesine_model.sv` | real-number model of the macro, which runs the logic's RTL and reads a parameter file written from block runs |
| `flow/riesine_logic/`, `scripts/run_flow.py` | configuration of the stock OpenROAD flow for the logic, and the script that runs it and times the routed block at the slow and fast corners |
| `benches/` | ngspice testbenches: top, analog_path (run by the agreement bench), wake, fsel_change, taps, offset, filter, buffer_loop, the model's block decks (model_taps, model_filter, model_blocks) and its Icarus bench `model_sine_tb.sv`, the logic-alone bench, the lag bench, the analog-path bench and the long SFDR run with their own configurations for work outside CI, and the crossings configuration; `select_sequence.spice` is written from the RTL by `scripts/gen_select_sequence.py` |
| `scripts/lag_table.py` | recommended fsel, attenuation and lag for each div code from the lag bench's runs |
| `riesine_tools/` | measurement code for the testbenches (frequency from a sine fit, amplitude, lag, wake-up, worst reading, clock-by-clock comparison with the RTL, settled amplitude of the analog path, spectrum and SFDR), the model's parameter extraction and command benches, and the datasheet plots |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review findings and design notes |
| `tests/` | tests of the measurement code and the logic, and the planted faults (`tests/faults/`) |
