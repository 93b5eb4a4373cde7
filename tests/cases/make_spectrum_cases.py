# ==============================================================================
# make_spectrum_cases.py  Writes the spectrum test inputs
# ==============================================================================
# Run from the repository's root.

import numpy as np

N, P = 256, 4
k = np.arange(N)
def tone(amplitude, harmonic, phase=0.0):
    return amplitude * np.sin(2 * np.pi * P * harmonic * k / N + phase)
def dbc(level):
    return 0.1 * 10 ** (level / 20)

def write(name, header, values, time=None):
    with open(f"tests/cases/spectrum_{name}.txt", "w") as f:
        f.write(f"# test input written by tests/cases/make_spectrum_cases.py: {header}\n")
        f.write("# made with numpy, k = 0..N-1, each value written %.9e\n")
        for i, v in enumerate(values):
            f.write(f"{time[i]:.9e} {v:.9e}\n" if time is not None else f"{v:.9e}\n")

write("h3", "256 samples, 4 periods of 0.1 V plus -40 dBc third harmonic "
      "(0.1 sin(2 pi 4 k/256) + 0.001 sin(2 pi 12 k/256 + 0.3)), value only",
      tone(0.1, 1) + tone(dbc(-40), 3, 0.3))
write("h3_offset", "256 samples, 4 periods of 0.1 V plus -40 dBc third harmonic (as spectrum_h3) on a 0.9 V offset, time column at 100 ns a sample",
      0.9 + tone(0.1, 1) + tone(dbc(-40), 3, 0.3), time=k * 100e-9)
write("h2_low", "256 samples, 4 periods of 0.1 V, -52 dBc second harmonic, -46 dBc third "
      "(phases 0.7, 0.3 rad), value only",
      tone(0.1, 1) + tone(dbc(-52), 2, 0.7) + tone(dbc(-46), 3, 0.3))
write("h2_high", "256 samples, 4 periods of 0.1 V, -46 dBc second harmonic, -52 dBc third "
      "(phases 0.7, 0.3 rad), value only",
      tone(0.1, 1) + tone(dbc(-46), 2, 0.7) + tone(dbc(-52), 3, 0.3))
write("5_periods", "256 samples, 5 periods of 0.1 V plus -40 dBc third harmonic "
      "(0.1 sin(2 pi 5 k/256) + 0.001 sin(2 pi 15 k/256 + 0.3)), value only",
      0.1 * np.sin(2 * np.pi * 5 * k / N) + dbc(-40) * np.sin(2 * np.pi * 15 * k / N + 0.3))
# short refusal cases: 16 samples of 2 periods of 0.1 V, one line spoilt
short = 0.1 * np.sin(2 * np.pi * 2 * np.arange(16) / 16)
t16 = np.arange(16) * 100e-9
def spoilt(name, header, line_no, text, time=True):
    lines = [f"{t16[i]:.9e} {v:.9e}" if time else f"{v:.9e}" for i, v in enumerate(short)]
    lines[line_no] = text
    with open(f"tests/cases/spectrum_{name}.txt", "w") as f:
        f.write(f"# test input written by tests/cases/make_spectrum_cases.py: {header}\n")
        f.write("\n".join(lines) + "\n")
spoilt("garbled", "16 samples of 2 periods of 0.1 V with time, 8th sample garbled (value '0.07x')",
       7, f"{t16[7]:.9e} 0.07x")
spoilt("ragged", "16 samples of 2 periods of 0.1 V with time, 8th sample lost its time column",
       7, f"{short[7]:.9e}")
spoilt("nan", "16 samples of 2 periods of 0.1 V with time, 8th sample value nan",
       7, f"{t16[7]:.9e} nan")
spoilt("time_jitter", "16 samples of 2 periods of 0.1 V with time, 8th sample time 1 ns late",
       7, f"{t16[7] + 1e-9:.9e} {short[7]:.9e}")
spoilt("time_backwards", "16 samples of 2 periods of 0.1 V with time, 8th and 9th sample times swapped",
       7, f"{t16[8]:.9e} {short[7]:.9e}")
with open("tests/cases/spectrum_time_backwards.txt") as f:
    lines = f.read().splitlines()
lines[9] = f"{t16[7]:.9e} {short[8]:.9e}"
open("tests/cases/spectrum_time_backwards.txt", "w").write("\n".join(lines) + "\n")
with open("tests/cases/spectrum_empty.txt", "w") as f:
    f.write("# test input written by tests/cases/make_spectrum_cases.py: no samples, this comment line only\n")
