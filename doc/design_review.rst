==============================
Riesine Design Review Findings
==============================

1. Scope
========

The plan of the macro was reviewed against the specification before design
work began, and a second reading of the plan added two cases (R12 and R13).
Each finding below is kept with its failing case, its severity, the fix built
into the schematic and the test or run that covers it. Results are schematic
and name the bench that produced them.

2. Findings
===========

The table lists every finding with its covering run and its result so far.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 15 15

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Result so far
   * - R1
     - OTA inputs at 1.0 V at ss, -40 C, 1.62 V: a PMOS pair runs out of
       headroom, an NMOS pair starves the triode degeneration.
     - fatal
     - nfet_01v8_lvt followers shift both OTA inputs down into a PMOS pair.
     - ``filter`` (gm at 0.8 V and 1.0 V common mode), ``top`` at slow
     - gm of the 889 nS path flat with common mode at every corner (gm_cm_pct below).
   * - R2
     - Both OTA inputs carry the signal, so a fixed-gate triode PMOS moves gm
       by 15 to 30 % over the common mode and limits SFDR through HD2.
     - fatal
     - The triode gate follows the pair's common source through a replica.
     - ``filter`` (gm_cm_pct at every corner); the model's gm table against
       common mode (``model_blocks.sp``)
     - gm_cm_pct 0.30 (tt), 0.13 (slow), 0.89 (fast).
   * - R3
     - The reset taken from ``pd`` ends before the switched rail has risen, so
       the ring starts with no token or with several.
     - fatal
     - Three always-on flip-flops hold reset and the cosine clamp for three
       clocks after release. The ring repairs itself within one period.
     - ``top`` from a dead rail at every corner, logic testbench
     - Logic testbench passes every recovery case on RTL and mapped netlist. The synchroniser alone releases reset on the third clock (ngspice, tt). The top bench at every corner is printed by CI.
   * - R4
     - A power-down switch at ``refl`` is below threshold at the slow corner
       and moves tap 0 by percent of span.
     - fatal
     - ``refl`` is wired straight. A 480 um pfet_01v8 at ``refh`` with its
       n-well on ``refh`` opens the string.
     - ``taps`` at tt and slow, ``top`` at slow
     - taps -0.057 % (tt) and -0.055 % (slow), 3 sigma of 30 samples.
   * - R5
     - At 200 Hz and 125 C each 9 pA of net leakage on C1 is 1 mV of offset.
     - serious
     - Banks are switched at the ground-side plate, with balanced n+ and p+
       drains on C1.
     - ``offset`` at 125 C, worst of four cutoffs
     - Part of output_offset, met: -13.4 mV 3 sigma at -40 C and 13.0 mV at 125 C, worst of four cutoffs.
   * - R6
     - A ``div`` change inside the setup window splits the step enable and
       leaves two tokens or none.
     - serious
     - ``div`` is synchronised by two flip-flops and read only at terminal
       count.
     - logic testbench (random ``div`` changes, forced ring states)
     - Logic testbench passes 60 random div changes and five forced ring states.
   * - R7
     - Nanoampere branches of the 8.9 nS setting give 10 to 21 mV of mirror
       offset at V_L of 0.1 to 0.2 V.
     - fatal
     - V_L near 100 mV, mirror and divider devices near 400 um^2, at most two
       division stages at nanoampere level.
     - ``offset`` (30 samples at -40, 27 and 125 C)
     - Met after a second design: output_offset -13.4 mV 3 sigma at -40 C, sigma 2.3 to 2.9 mV for each setting. The 200 kHz setting has its own faster path on larger banks.
   * - R8
     - The buffer's output PMOS leaks into the load in power-down at ff and
       125 C.
     - fatal
     - A pfet_01v8_hvt switch sits over the output stage.
     - ``top`` (ipd_ua at the fast corner)
     - Buffer alone 6.1 nA 30 us after pd rises at fast (buffer run folder). The top bench at fast is printed by CI.
   * - R9
     - A 5 um hvt header cannot carry the clock-edge charge of the logic.
     - serious
     - Five cap_mim_m3_1 plates of 1.82 pF decouple the switched rail.
     - ``top`` at every corner
     - Printed by the top bench at every corner in CI.
   * - R10
     - A 100 to 200 kOhm string gives 0.07 to 0.13 % worst tap error.
     - serious
     - Units 5.73 um wide, string of about 271 kOhm at tt.
     - ``taps`` (30 samples)
     - taps -0.057 % of span (tt, 30 samples).
   * - R11
     - The tap source resistance on the ``dac`` capacitance gives a
       code-dependent delay and HD3.
     - serious
     - ``dac`` carries at most 0.25 pF.
     - ``model_sfdr``, whose model takes each tap's resistance and the
       node capacitance of ``dac``; ``make model-compare`` outside CI
     - 0.107 pF and 8.1 ns at tap 16 at tt; HD3 -66 dBc in the model
       (design notes 66).
   * - R12
     - With fsel = 3 the floating plate of an off 9 pF bank follows the
       signal below ground, and the rectified leakage of its switch appears
       as a second harmonic of about -40 dBc for 1 nA.
     - serious
     - Each bank switch leaks at most 0.1 nA at ff and 125 C.
     - ``filter`` (bank_leak_na at every corner)
     - bank_leak_na 0.0986 nA at fast, 0.001 nA at tt and slow.
   * - R13
     - Reading the power-down current only after a start in power-down misses
       mirror gates that float and stay charged after entry from operation.
     - serious
     - Every mirror gate is driven to its off rail in power-down.
     - ``top`` at fast (ipd_ua, the larger of the readings after the first
       entry and after the re-entry)
     - One run of the longer sequence at fast read 0.274 uA after the first
       entry and 0.279 uA 30 us after a re-entry from operation (before the
       R19 changes). The CI bench reads both again (R17).
   * - R14
     - The logic alone at tt on an ideal rail miscounts under most simulator
       settings, and the mapped divider ``step`` (one nor4_1 on 42 inputs)
       slews 3.55 ns against the library's 1.5 ns.
     - fatal
     - OpenROAD's resizer buffers the mapped netlist to the library's max
       slew and capacitance and a fanout of 16 at tt, ss and ff. The bench
       clock adds a time point every 0.25 ns through each rising edge and
       every 0.5 ns to 5 ns after it, and every 0.25 ns through each
       falling edge and every 0.5 ns to 3 ns after it, while the logic runs.
     - ``make logic-limits`` and the logic tests (OpenSTA), ``token_errors``
       of ``top`` (its post script fails the run unless it is 0),
       ``make logic-qualify`` (outside CI)
     - No limit violation at any of the three Liberty corners. ``top`` read
       token_errors 0 over 337 clocks at tt, slow and fast (runs of the
       68 us sequence) and over 277 clocks at every corner in the clean-clone
       CI runs of the 56 us sequence, the last one (commit d06830a) with the
       falling-edge points. The logic-alone bench read 0 token
       and 0 count errors over 457 clocks (92 us) at tt, slow and fast,
       with and without device bypass, with time points after the rising
       edges alone. At the crossing ff, 1.98 V, 125 C with passives high
       that clock lost one count toggle across a falling clock edge; with
       the falling-edge points the bench reads 0 at all six crossings
       (20 us) and at tt, slow and fast over 457 clocks (design notes 53
       and 56).
   * - R15
     - One top run takes more than 50 CPU-minutes, and exact logic costs
       about twice as much per simulated microsecond.
     - serious
     - The long power-down is run only at the fast corner, dense clock time
       points only while the logic runs, and the run stops once the settled
       period between two downward crossings is complete (56 us after
       release).
     - ngspice ``rusage`` of each top run, in the design notes
     - Not met. The 68 us sequence took 83, 97 and 109 CPU-minutes at tt,
       slow and fast, and the 56 us sequence 68.5, 77.2 and 77.1 in the
       clean-clone CI run. Device bypass gave 55.5, 64.0 and 78.0 but lost
       a state at fast in the whole circuit and was removed. With the
       falling-edge clock points and without bypass the clean-clone CI run
       of commit d06830a took 58.3, 67.3 and 78.4. The limit of
       40 CPU-minutes stays open after three attempts.
   * - R16
     - The 20 kHz and 200 kHz settings read 25.3 kHz and 317 kHz at tt.
     - serious
     - Nested capacitor banks give C1 of 5.67, 10.5, 11.8 and 13.38 pF for
       the 200 kHz, 200 Hz, 2 kHz and 20 kHz settings, with C1 = 2 C2 in
       each bank and the fixed C2 plate 5 % short of half the fixed C1
       plates, and each fixed plate returns to vss through 45 kOhm.
     - ``filter`` at every corner
     - Met. With the fixed C2 plate 5 % smaller (design notes 56) and the
       start hold of design notes 59: 196.0 / 204.3 / 193.7 kHz,
       19.04 / 21.13 / 17.94 kHz, 1999 / 2228 / 1845 Hz and
       218.0 / 239.4 / 178.8 Hz at tt / slow / fast, peaking at most
       0.62 dB (schematic, filter bench, clean-clone CI run of commit
       b01627c).
   * - R17
     - The table said that the top bench reads both power-down entries, but
       it read only the re-entry.
     - serious
     - The top bench at the fast corner reads the first entry from a dead
       rail after 8 us and the re-entry from operation after 12 us (32 us
       each before design notes 73), and
       ``ipd_ua`` is the larger.
     - ``top`` at fast (ipd_ua)
     - 0.274 uA after the first entry and 0.287 uA after the re-entry at
       fast (clean-clone CI run of commit d06830a, extracted array).
   * - R18
     - The filter bench loads the biquad with 50 fF instead of the buffer.
     - serious
     - Each biquad of the filter bench drives its own output buffer into
       20 kOhm parallel 100 pF, with a 20 fF wire estimate on its output.
     - ``filter``
     - Done. With the old banks at tt the buffer load moved the 200 kHz
       setting from 315.8 to 317.0 kHz and the peaking from 0.439 to
       0.463 dB.
   * - R19
     - After a long power-down at ff and 125 C the filter nodes leak up to
       near vdd and the OTAs have no gm until the bias settles, so the first
       period is spoiled.
     - serious
     - Each OTA ties its output to its input until its bias has started, vg
       starts at vss, and the buffer's output stage starts late (design
       notes, section 38). A larger buffer input pair and cascoded 889 nS
       dividers restore the offset margin that the start circuits cost.
     - ``top`` at fast with power-down before release, ``offset``
       at 125 C, ``benches/wake.sp`` outside CI
     - The top bench at fast with the repair (earlier banks, schematic
       array) read 198.98 mV, 39.062 kHz, 19.4 deg, 40.3 us and 0.271 /
       0.284 uA, the output held at 0.9 V through the power-down and within
       about 10 mV of it after release. Before the repair it rose to 1.59 V
       and read 176 mV. In the clean-clone CI run of commit d06830a (final
       schematic, extracted array) it read 201.0 mV, 39.062 kHz, 25.9 deg,
       40.8 us and 0.274 / 0.287 uA at fast, and ``offset`` +12.05 mV
       3 sigma at 125 C. The wake bench (schematic array, current
       schematic) stays within 22.6 mV of the held tap and settles within
       14.1 us at fsel 3 at the six crossings, and within the bound of each
       setting at every fsel (design notes 77).
   * - R20
     - About 150 us of top sequence at 18 to 27 CPU-seconds per simulated
       microsecond passes 40 CPU-minutes at slow before any analog node.
     - fatal
     - As R15.
     - As R15
     - As R15.
   * - R21
     - An agreement bench that reran the whole circuit would cost three more
       top runs.
     - serious
     - The agreement bench drives the analog path's select lines through
       kit cells in the RTL's sequence.
     - ``agreement``
     - -0.07 % at tt in a single run (design notes 66).
   * - R22
     - A setting exact on an ideal rail can fail behind the header, where the
       decoupling dips at each edge.
     - serious
     - The logic-alone bench runs from the header-switched rail with its
       decoupling and reads the dip, and ``top`` counts token errors.
     - ``logic_alone`` (``make logic-qualify``), ``top``
     - Largest dip 90.5, 69.5 and 132.8 mV at tt, slow and fast over
       457 clocks (logic-alone bench, 92 us, falling-edge points), with 0
       token and 0 count errors. ``top`` read 0 token errors at every
       corner.
   * - R23
     - A count error in the wait, or a second token, moves no locked figure.
     - serious
     - ``token_errors`` counts every clock at which any select line or the
       slope differs from the RTL, and a row of the project's own in
       ``signoff/riesine.toml`` holds it at 0 at every corner.
     - ``top`` (row ``token_errors``)
     - 0 at tt, slow and fast.
   * - R24
     - Release from power-down at fsel 0, 1 or 2. Each path's flip is parked
       at a rail and the start hold waits only for the fast path's, so the
       output falls 117 mV at fsel 2 and 207 mV at fsel 1, and fsel 0
       collapses.
     - serious
     - The hold also waits for the selected slow path's flip, the 889 nS
       output switches wait for the hold, and the buffer starts only after
       the output OTA's hold opens (design notes 59). At fsel 0 the 8.9 nS
       flip's diode node has 1 pF, its follower's sink mirrors from ``nr``,
       and the hold waits for a copy of the flip past its overshoot
       (design notes 65).
     - ``wake`` at every fsel and corner (rows ``wake_excursion``,
       ``wake_drift``, ``wake_settle_*``)
     - Every fsel within 25 mV (worst +22.2 mV, fsel 3, fast, a short
       spike that the bench resolves since design notes 74) and settled
       within four periods of its cutoff at tt, slow and fast; fsel 0
       settled 1615, 2165 and 2056 us after release with at most 0.215 mV
       of end drift (extracted array, clean-clone CI run of commit
       b01627c).
   * - R25
     - fsel stepped from 2 to 3 while running pulls the output 245 mV low.
     - serious
     - fsel is latched on the always-on supply while ``pd`` is high, so a
       change during operation waits for the next power-down.
     - ``fsel_change`` (rows ``fsel_held``, ``fsel_change``)
     - fsel 3 held at tt, slow and fast, the sine within 0.010 mV of the
       period before (extracted array, clean-clone CI run of commit
       b01627c).
   * - R26
     - The top bench's settled period shares half its span with the only
       candidate first period, and drift after 56 us is invisible.
     - serious
     - The analog path under the RTL's select sequence runs three periods
       past the reference period and compares the two amplitudes.
     - ``analog_path`` (row ``reference_settled``)
     - +0.0008, +0.0013 and +0.0004 % at tt, slow and fast (agreement
       bench, extracted array, clean-clone CI run of commit b01627c);
       +0.0005, +0.0007 and +0.0001 % before the changes of R24 and R25
       (design notes 58).
   * - R27
     - A top run holds 3 GB and a filter run 4.2 GB, and eight jobs ran the
       machine out of memory.
     - serious
     - ``.ci/run`` gives ``signoff run`` one job for each 3.5 GB available,
       never more than five or the cores, and prints its choice and its
       cost. Seven jobs made the top runs a third slower (design notes 67).
       The filter bench now steps one biquad through its settings and
       holds 2.75 GB, so a top run (3.2 GB) is the largest, and the other
       transistor benches solve on KLU (design notes 73).
     - ``.ci/run``
     - -j 5 from 23548 MiB available on 8 cores; 86 minutes 13 seconds and
       312 CPU-minutes of user time, nothing else running (clean-clone CI
       run of commit b01627c).
   * - R28
     - ``pd`` low while vdd rises leaves the cutoff setting and the logic's
       reset undefined.
     - serious
     - Both pin tables and datasheet section 4 require ``pd`` high until vdd
       is in range.
     - none; no bench ramps vdd
     - Not simulated.
