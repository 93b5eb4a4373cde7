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

The table below gives the state of every row of the specification. The string and switch array is drawn (`doc/riesine_array.png`), and every bench of `signoff/riesine.toml` simulates its capacitance-extracted netlist, while the other blocks are schematic. The top figures at tt and slow, the buffer phase margins and the filter peaking come from the clean-clone run of `.ci/run` on commit 4a19b2f, with the slow top folder read again by the mended post script of design note 52. The top figures at fast come from one earlier run of the top bench with the filter start but the earlier filter banks and the schematic array, the offset figures from the offset bench on the final schematic (design note 50), and the cutoffs from the filter bench with the nested banks (design note 48).

| Row | Limit | Result | Source, bench and corners | State |
|---|---|---|---|---|
| sine_frequency | 39.0 to 39.125 kHz | 39.111 kHz (tt) | extracted array, top, tt | met |
| sine_amplitude | 190 to 210 mV | 201.3 (tt), 202.8 (slow), 199.0 (fast) | top, tt slow fast | met |
| cosine_lag | 8 to 35 deg | 24.8 (tt), 22.9 (slow), 19.4 (fast, earlier banks) | top, tt slow fast | met |
| wake_up | at most 60 us | 40.7 (tt), 40.5 (slow), 40.3 (fast) | top, tt slow fast | met |
| powerdown_current | at most 5 uA | 0.271 uA after the first entry, 0.284 uA after the re-entry (fast) | schematic, top, fast | met |
| active_power | at most 360 uW | 136.6 uW (tt) | extracted array, top, tt | met |
| output_offset | 3 sigma within 15 mV | -11.59 mV at -40 C, -9.97 at 27 C, +10.28 at 125 C | schematic, offset, tt, 30 samples at each temperature | met |
| tap_error | 3 sigma within 0.1 % of span | -0.0545 % (tt) | extracted array, taps, 30 samples (`signoff run signoff/riesine_array.toml`) | met |
| buffer_stability | at least 45 deg | 59.7 (tt), 66.6 (slow), 51.4 (fast) | schematic, buffer_loop | met |
| filter_stability | at most 1.0 dB | 0.36 (tt), 0.20 (slow), 0.74 (fast) | schematic, filter | met |
| cutoff_200hz (stretch) | 150 to 250 Hz | 206 (tt), 229 (slow), 164 (fast) | schematic, filter | met |
| sfdr, sfdr_stretch | at least 50 dB, 60 dB | model not built | model_sfdr | open |
| model_agreement | within 2 % | model not built | agreement | open |
| logic_bench | 0 failures | 0 | logic (Icarus, RTL and mapped netlist, OpenSTA limits) | met |
| flow_setup_slack, flow_hold_slack, flow_route | at least 0 ns, 0 violations | flow not built | flow | open |

The drawn array passes DRC (KLayout and Magic), LVS and extraction in `signoff run signoff/riesine_array.toml`. The filter settings read 192 to 200 kHz, 18.0 to 21.2 kHz, 1.78 to 2.11 kHz and 164 to 229 Hz over the three corners. The top bench compares every select line and the slope with the RTL after each clock, and its post script fails the run if any clock differs. The runs in the table read 0 differing clocks of 277 (the slow CI folder after the mended post script). One top run took 55.5, 64.0 and 78.0 CPU-minutes at tt, slow and fast in the CI run, which used device bypass. At fast that run lost a state 1.7 us before the re-entry into power-down (9 of 277 clocks differ), so the top and logic-alone benches now run without bypass (design note 44), and the fast figures of the table come from the earlier run without it (75.5 CPU-minutes). The CI verdict of commit 4a19b2f was SIGNOFF FAIL for `signoff/riesine.toml`, because the top post script failed at slow (design note 52, mended since) and at fast (bypass), and SIGNOFF PASS for `signoff/riesine_array.toml`.

## 2. Set-up

The project needs ngspice, Yosys, OpenROAD with OpenSTA, Icarus Verilog, Magic, Netgen, KLayout, Python 3 with venv, and the sign-off command `signoff`, all on the machine image, and the SKY130 kit under `$PDK_ROOT`. Two commands cover daily use:

| Command | What it does |
|---|---|
| `make top` | the main job: the whole circuit at 39.06 kHz at the typical corner (`signoff sim signoff/riesine.toml top --corner tt`), printing its figures and plotting sine, cosine and supply current to `build/top_tt.png` |
| `make test` | the tests: measurement code, the logic testbench on RTL and mapped netlist, and the netlist converter |

`.ci/run` runs the tests, builds everything from source (`make all`), prints `signoff/pending` and runs `signoff run` on every configuration in `signoff/`. One top-bench run takes 60 to 80 CPU-minutes (bounded at 130 by the configuration), so a CI run takes about as long with the three corners in parallel. Three make targets run outside CI: `make logic-qualify` runs the logic alone against its RTL at the three corners, `make crossings` runs the block benches at the corner crossings, and `make array-plot` draws `doc/riesine_array.png` from the built layout.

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
