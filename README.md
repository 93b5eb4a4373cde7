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

The table below gives the state of every row of the specification. The string and switch array is drawn (`doc/riesine_array.png`), and every bench of `signoff/riesine.toml` simulates its capacitance-extracted netlist, while the other blocks are schematic. Every figure in the table comes from the clean-clone run of `.ci/run` on commit d06830a (empty HOME), in which `signoff run signoff/riesine.toml` ended SIGNOFF OPEN with only the model and flow rows open, and `signoff run signoff/riesine_array.toml` ended SIGNOFF PASS.

| Row | Limit | Result | Source, bench and corners | State |
|---|---|---|---|---|
| sine_frequency | 39.0 to 39.125 kHz | 39.062 kHz (tt) | extracted array, top, tt | met |
| sine_amplitude | 190 to 210 mV | 200.3 (tt), 200.8 (slow), 201.0 (fast) | extracted array, top, tt slow fast | met |
| cosine_lag | 8 to 35 deg | 24.4 (tt), 22.9 (slow), 25.9 (fast) | extracted array, top, tt slow fast | met |
| wake_up | at most 60 us | 40.7 (tt), 40.6 (slow), 40.8 (fast) | extracted array, top, tt slow fast | met |
| powerdown_current | at most 5 uA | 0.274 uA after the first entry, 0.287 uA after the re-entry (fast) | extracted array, top, fast | met |
| active_power | at most 360 uW | 136.3 uW (tt) | extracted array, top, tt | met |
| output_offset | 3 sigma within 15 mV | +11.04 / -9.95 mV at -40 C, +11.02 / -8.68 at 27 C, +12.05 / -7.88 at 125 C | extracted array, offset, tt, 30 samples at each temperature | met |
| tap_error | 3 sigma within 0.1 % of span | -0.0545 % (tt) | extracted array, taps, 30 samples | met |
| buffer_stability | at least 45 deg | 59.7 (tt), 66.6 (slow), 51.4 (fast) | schematic, buffer_loop | met |
| filter_stability | at most 1.0 dB | 0.27 (tt), 0.13 (slow), 0.62 (fast) | schematic, filter | met |
| cutoff_200hz (stretch) | 150 to 250 Hz | 210.0 (tt), 230.5 (slow), 171.5 (fast) | schematic, filter | met |
| sfdr, sfdr_stretch | at least 50 dB, 60 dB | model not built | model_sfdr | open |
| model_agreement | within 2 % | model not built | agreement | open |
| logic_bench | 0 failures | 0 | logic (Icarus, RTL and mapped netlist, OpenSTA limits) | met |
| flow_setup_slack, flow_hold_slack, flow_route | at least 0 ns, 0 violations | flow not built | flow | open |

The drawn array passes DRC (KLayout and Magic), LVS and extraction and reads a tap error of -0.0545 % (3 sigma, 30 samples, extracted) in `signoff run signoff/riesine_array.toml`. The filter settings read 196.0 / 204.3 / 193.7 kHz, 18.94 / 21.00 / 17.85 kHz, 1.921 / 2.142 / 1.774 kHz and 210.0 / 230.5 / 171.5 Hz at tt / slow / fast (schematic, filter bench of the same CI run; design notes 56). The frequency is read by a sine fit over the settled span (design notes 54); two crossings of the settled period read 39.0625, 39.0624 and 39.063 kHz in the same run. The top bench compares every select line and the slope with the RTL after each clock, and its post script fails the run if any clock differs; all three corners read 0 differing clocks of 277. One top run took 58.3, 67.3 and 78.4 CPU-minutes at tt, slow and fast, against the 40 that the top-bench budget asks for (pending, `top_runtime`). The buffer compensation fault is caught by `buffer_stability` (24.3 to 26.4 degrees) and the array's tap fault by LVS.

## 2. Set-up

The project needs ngspice, Yosys, OpenROAD with OpenSTA, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with venv, and the sign-off command `signoff`, all on the machine image, and the SKY130 kit under `$PDK_ROOT`. Two commands cover daily use:

| Command | What it does |
|---|---|
| `make top` | the main job: the whole circuit at 39.06 kHz at the typical corner (`signoff sim signoff/riesine.toml top --corner tt`), printing its figures and plotting sine, cosine and supply current to `build/top_tt.png` |
| `make test` | the tests: measurement code, the logic testbench on RTL and mapped netlist, and the netlist converter |

`.ci/run` runs the tests, builds everything from source (`make all`), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. One top-bench run takes 58 to 79 CPU-minutes (bounded at 130 by the configuration), so a CI run takes about 85 minutes with the three corners in parallel (82 minutes on 8 cores for commit d06830a). Three make targets run outside CI: `make logic-qualify` runs the logic alone against its RTL at the three corners, `make crossings` runs the block benches at the corner crossings, and `make array-plot` draws `doc/riesine_array.png` from the built layout.

## 3. Sign-off

The project's sign-off is the `signoff` command. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met and every part is built, `signoff run signoff/riesine.toml` ends SIGNOFF OPEN, and `signoff/pending` lists each open row and part with its reason.

## 4. Contents

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `riesine_array.spice` is written by `scripts/gen_array.py` |
| `scripts/draw_array.tcl` | Magic script that draws the string and switch array into `build/array/` |
| `scripts/check_model_bins.py` | runs ngspice's model parameter checks on every MOSFET geometry of `spice/` at tt, ss and ff, -40, 27 and 125 C (part of `make test`) |
| `rtl/riesine_logic.sv` | divider, token ring and slope, mapped to sky130_fd_sc_hd and buffered to the library's limits by `make logic` |
| `benches/` | ngspice testbenches: top, taps, offset, filter, buffer_loop, the logic-alone and wake benches with their own configurations, and the crossings configuration |
| `riesine_tools/` | measurement code for the testbenches (frequency from a sine fit, amplitude, lag, wake-up, worst reading, clock-by-clock comparison with the RTL) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review findings and design notes |
| `tests/` | tests of the measurement code and the logic, and the planted faults (`tests/faults/`) |
