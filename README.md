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
 fsel[1:0] ─► gm-C biquad (OTA1, OTA2, C1 = 2 C2) ─► Miller buffer ─► sine
 ibias ─► bias mirror ─► OTAs, buffer          pd ─► synchroniser, header, switches
```

## 1. Results

The table below gives the state of every row of the specification. Every figure is from the schematic (no block is drawn yet) and names the bench of `signoff/riesine.toml` that printed it. The top-bench figures come from the clean-clone run of `.ci/run` on the commit that introduced the 56 us top sequence.

| Row | Limit | Schematic result | Bench, corners | State |
|---|---|---|---|---|
| sine_frequency | 39.0 to 39.125 kHz | 39.0625 kHz (tt) | top, tt | met |
| sine_amplitude | 190 to 210 mV | 199.2 (tt), 200.1 (slow), 176.5 (fast) | top, tt slow fast | open at fast (filter start after a long power-down) |
| cosine_lag | 8 to 35 deg | 18.3 (tt), 17.3 (slow), 23.7 (fast) | top, tt slow fast | met |
| wake_up | at most 60 us | 40.1 (tt), 39.1 (slow), 44.3 (fast) | top, tt slow fast | met |
| powerdown_current | at most 5 uA | 0.274 uA after 30 us of power-down (fast) | top, fast | met |
| active_power | at most 360 uW | 139.5 uW (tt) | top, tt | met |
| output_offset | 3 sigma within 15 mV | -13.4 mV at -40 C, -11.6 at 27 C, 13.0 at 125 C | offset, tt, 30 samples at each temperature | met |
| tap_error | 3 sigma within 0.1 % of span | -0.057 % (tt), -0.055 % (slow) | taps, 30 samples | met on the schematic |
| buffer_stability | at least 45 deg | 67.1 (tt), 75.5 (slow), 57.9 (fast) | buffer_loop | met |
| filter_stability | at most 1.0 dB | 0.43 (tt), 0.27 (slow), 0.80 (fast) | filter | met |
| cutoff_200hz (stretch) | 150 to 250 Hz | 217 (tt), 241 (slow), 173 (fast) | filter | met |
| sfdr, sfdr_stretch | at least 50 dB, 60 dB | model not built | model_sfdr | open |
| model_agreement | within 2 % | model not built | agreement | open |
| logic_bench | 0 failures | 0 | logic (Icarus, RTL and mapped netlist, OpenSTA limits) | met |
| flow_setup_slack, flow_hold_slack, flow_route | at least 0 ns, 0 violations | flow not built | flow | open |

The top bench also compares every select line and the slope with the RTL after each clock, and its post script fails the run if any clock differs. It read 0 differing clocks of 277 at every corner (`token_errors`). One top run took 68.5, 77.2 and 77.1 CPU-minutes at tt, slow and fast.

## 2. Set-up

The project needs ngspice, Yosys, OpenROAD with OpenSTA, Icarus Verilog, Python 3 with venv, and the sign-off command `signoff`, all on the machine image, and the SKY130 kit under `$PDK_ROOT`. Two commands cover daily use:

| Command | What it does |
|---|---|
| `make top` | the main job: the whole circuit at 39.06 kHz at the typical corner (`signoff sim signoff/riesine.toml top --corner tt`), printing its figures and plotting sine, cosine and supply current to `build/top_tt.png` |
| `make test` | the tests: measurement code, the logic testbench on RTL and mapped netlist, and the netlist converter |

`.ci/run` runs the tests, builds everything from source (`make all`), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. One top-bench run takes 70 to 80 CPU-minutes (bounded at 110 by the configuration), so a CI run takes about as long with the three corners in parallel. `make logic-qualify` runs the logic alone against its RTL at the three corners, outside CI.

## 3. Sign-off

The project's sign-off is the `signoff` command. Only a run whose last line reads SIGNOFF PASS is signed off. Until every row is met and every part is built, `signoff run signoff/riesine.toml` ends SIGNOFF OPEN, and `signoff/pending` lists each open row and part with its reason.

## 4. Contents

| Path | Contents |
|---|---|
| `spice/` | one hand-written subcircuit per block; `riesine_array.spice` is written by `scripts/gen_array.py` |
| `rtl/riesine_logic.sv` | divider, token ring and slope, mapped to sky130_fd_sc_hd and buffered to the library's limits by `make logic` |
| `benches/` | ngspice testbenches: top, taps, offset, filter, buffer_loop, and the logic-alone bench with its own configuration |
| `riesine_tools/` | measurement code for the testbenches (frequency, amplitude, lag, wake-up, worst reading, clock-by-clock comparison with the RTL) |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review findings and design notes |
| `tests/` | tests of the measurement code and the logic |
