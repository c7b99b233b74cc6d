Design review
=============

The plan was read against the specification by reviewers who had no part in it. They
worked concrete cases through it and reported only faults they could show. Each finding
below was checked against the plan and the kit, and the plan was fixed before design.
A second reading of the plan added S1 and S2. No limit was eased.

The landed schematic channel was then read the same way, with its netlists, benches and
waveforms (R14 to R18), and so was the plan for the drawn core and the model (R19 to R23).
The landed drawn core, model and flow were read as a review with the kit's antenna deck,
a measurement of the rail widths and via cuts, and short transients on the extracted core
(R24 to R27). The plan for the gain ranges, the input clamp and supply rejection was read
by hand calculation (R28 to R30). The landed clamp was run at a point of the
specification's range that no corner covered (R33, R34).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, 1.08 V, -40 C short-channel devices have Vtn and Vtp near 0.5 V each, so an
       inverter at its trip point is subthreshold and its current falls many times.
     - blocker
     - L from a Vt(L) sweep at three corners. At L = 0.3 um, Vtn + \|Vtp\| is 0.84 V at slow
       and a self-biased inverter draws 3.6 times less than at typical, not 14 to 40.
     - ``make devices``; ac and loop rows at slow
   * - R2
     - The comparator's PMOS pair at a 0.54 V common mode leaves no room for its tail at slow.
     - blocker
     - Long-L pair in weak inversion with its n-well on the common source; P/N = 2 puts Vm
       at 0.49 V at slow.
     - comparator block test at slow; offset and function rows at slow
   * - R3
     - A four-pole loop with A0 of 30 to 40 has 31 to 43 deg of margin, and a self-biased
       chain has its highest gain at slow, where its poles are lowest.
     - blocker
     - Complementary diode loads on every stage, so each gain is a ratio of widths.
       A0 is 11.8 to 13.1 over the corners and no feedback capacitor is used.
     - phase_margin, sleep_phase_margin, peaking, transimpedance at every corner
   * - R4
     - A feedback capacitor of 82.5 fF leaves 68 to 72 MHz at slow and crosses on the
       amplifier's own poles.
     - major
     - No feedback capacitor. The loop holds its margin without one.
     - bandwidth and peaking rows at slow and fast
   * - R5
     - The input capacitance omitted A1's Miller term and reaches 1.2 pF.
     - major
     - Cin recomputed after L was chosen. The loop bench prints it: 0.73 to 0.75 pF.
     - loop bench, cin_pf
   * - R6
     - CI time of the first bench plan was at least 26 minutes on 8 cores before layout.
     - major
     - mc is a short co-simulated calibration with current ramps, the channel run is 7 us,
       and faults are aimed only at the short benches.
     - CI wall time in the README
   * - R7
     - Sleep power at fast is at least 2.5 mW, against the 1.3 mW stretch limit.
     - minor
     - None. Capping A3's current moves its trip point off A1's and breaks the hold. The
       case did not arise: the channel run gives 0.87 mW at fast on the schematic.
     - sleep_power stretch row
   * - R8
     - During the make-before-break overlap `out` falls to the trip, so `det` fires at
       every sleep entry and wake.
     - major
     - det = cmp AND det_en. det_en falls one clock before awake and rises one clock after.
     - channel errors, det across the transitions
   * - R9
     - A core whose bypass sticks closed still passes the channel run.
     - major
     - The channel run compares supply current and the 5 uA excursion after wake with
       their values before sleep, measures each window on its own, and voids a short run.
     - planted fault bypass_closed_awake; channel errors
   * - R10
     - The search can start before the bias lines settle.
     - major
     - rst_n must be held low until 1 us after the supply ramp ends (see S2). The startup
       bench watches vbn and vbp, and the channel run starts from a ramp.
     - startup row; channel run from a supply ramp
   * - R11
     - d_cosim drives its outputs low at the operating point and Icarus sees no reset held
       from time zero. An unknown `cmp` reaches the code.
     - major
     - rst_n is asserted a few ns after time zero; `cmp` has a single-threshold bridge;
       decisions are if/else on the synchronised `cmp`.
     - RTL bench, unknown cmp case; reset_unknowns row
   * - R12
     - The residual is one-sided and reaches the stretch limit; a live change of thr can pass
       through 0 for a clock.
     - minor
     - A 0.125 uA search cell centres the residual; thr is loaded after two equal samples.
     - offset and offset_tight rows; RTL bench, split thr case
   * - R13
     - cal_done rose on the edge that applied the threshold, so the dark window saw `det`.
     - minor
     - cal_done and det_en one clock after the add.
     - cal_time and function rows
   * - S1
     - With thr = 31 a channel whose search ends at 36 clips at 63 and detects 1 uA below a
       channel with no offset.
     - major
     - The threshold added is min(thr, 24), which leaves room for b_cal up to 39. The
       datasheet gives 24 (6 uA) as the largest usable threshold.
     - RTL bench, b_cal = 37 with thr = 31
   * - S2
     - An enable taken during a 20-clock ready count ends 2.15 us after enable.
     - major
     - No ready counter. rst_n must stay low until 1 us after the supply ramp ends, and
       cal_en may rise at reset release. The channel run enables at release.
     - cal_time row, measured from cal_en at reset release
   * - R14
     - With thr = 16 a 5 uA, 5 ns pulse is missed at tt: the comparator starts each pulse
       fully steered by the threshold's standing imbalance and recovers on a few uA.
     - major
     - Both pair currents land on diodes and reach the one high-swing node through
       mirrors, and the output inverter is short. The pulse bench finds the smallest 5 ns
       pulse that sets `cmp` at thr = 8, 16 and 24; the channel run adds a pulse of
       thr x 0.25 uA + 0.6 uA.
     - pulse_threshold_8, _16 and _24 rows; channel errors
   * - R15
     - A core whose sleep does nothing passes every row that gates.
     - major
     - The channel run counts a core that did not sleep (supply current in sleep above
       half of awake). The sleep loop gain is a row, and a planted fault that keeps the
       driver from gating is aimed at it.
     - sleep_loop_gain row; planted fault driver_never_gates; channel errors
   * - R16
     - Peaking and transimpedance are worst at crossings outside the three locked corners,
       and extraction adds capacitance there.
     - major
     - The crossings, with ff, -40 C, 1.32 V, bcs added, are run on the extracted core and
       recorded.
     - ``make crossings``; doc/crossings.md
   * - R17
     - One `cmp` sample a trial: a light pulse on a sampling edge ends the search up to
       4 uA off.
     - minor
     - A bit is kept only when a rising-edge sample and a falling-edge sample, half a
       clock apart, both read 1. Trials keep three clocks and are never repeated.
     - RTL bench, a pulse on each sampling edge and a pulse swept over the search
   * - R18
     - Sleep entry pulls `out` to 0.17 V and kicks `ref` by 80 mV; `in` moves by up to
       0.1 V and recovers slowly at slow.
     - minor
     - Header and footer gates are driven through paths of equal delay, and each gated
       stage's rails are driven to the far supply in sleep. The channel run prints the
       excursions of `in` and `ref` at both transitions and the wake error after a short
       sleep.
     - channel figures in_sleep_mv, ref_sleep_mv, in_wake_mv, ref_wake_mv,
       short_wake_error_mv
   * - R19
     - Two samples a trial with repeats stretch the search past 1.5 us for a late cal_en.
     - major
     - Fixed-length trials, no repeats. The worst of 51 phases of cal_en is 1.20 us.
     - RTL bench, cal_en just after an edge and a phase sweep; cal_time row
   * - R20
     - Once the core's layout is simulated, a fault patched into its schematic alone
       changes nothing.
     - blocker
     - Faults in the drawn core patch the schematic and the layout script, and redraw the
       GDS in their build step.
     - planted faults bypass_closed_awake and driver_never_gates
   * - R21
     - Dropping the core's wire estimates for its extraction leaves the photodiode route
       and the route to the comparator with no capacitance.
     - minor
     - 20 fF at `in` and 10 fF at `out` moved to the channel netlist and the loop bench.
     - loop bench cin_pf on the extraction
   * - R22
     - The model is refitted from the same circuit, so a circuit fault moves the model and
       the transistors together.
     - major
     - The model bench also prints the model's own transimpedance, bandwidth, mean LSB
       and 5 ns pulse threshold at thr = 8, held by project rows at the specification's
       limits. The planted fault bias_diode_half_units is aimed at the LSB row.
     - model rows model_transimpedance, model_bandwidth, model_lsb,
       model_pulse_threshold_8; planted fault bias_diode_half_units
   * - R23
     - The stock flow's Verilog front end stops on the RTL.
     - minor
     - flow/lodtrim_cal.tcl sets the flow's slang front end (SYNTH_HDL_FRONTEND = slang).
       Yosys's own Verilog reader was run on the RTL and stops at line 27.
     - flow bench: slack_slow, slack_fast, route_violations
   * - R24
     - The virtual rails of A1 and A2 were 0.3 um Metal3 tracks on a 0.3 um Metal4 spine
       with one Via3 cut a track, so at fast A1's 0.88 mA crossed one cut (2.2 times the
       kit's 0.4 mA a cut at 105 C) and a line rated 0.6 mA.
     - major
     - Every rail and strap of the core is sized for its peak current at fast with the
       kit's current-density rules, with wide tracks, wide spines and via arrays.
       doc/rail_currents.md compares each rail's peak and average current in the channel
       run at fast with its drawn width and cut count.
     - ``make rails`` (doc/rail_currents.md); DRC and LVS of signoff/tia_core.toml
   * - R25
     - A 1 mA, 5 ns return drove `in` to 1.87 V at slow, over the kit's 1.65 V gate limit,
       and left through the DAC's PMOS switch junctions into wells tied to the cell drains,
       which in a dumped cell sat 0.3 V below `in` in the dark at fast.
     - major
     - An input clamp (a wide PMOS from `in` to avss, n-well on avdd, gate one diode drop
       below avdd) holds `in` below avdd up to 2 mA. The DAC's switches to `in` sit in
       n-wells tied to `in`, and the dump switches in wells on the cell drain, so no well
       on `in` is ever below it.
     - overload rows overload_in_peak, overload_errors, overload_det_stretch,
       overload_recovery
   * - R26
     - `out` and `ref` were listed for probing with no load limit, and 0.5 pF on `out`
       left 46.1 deg of phase margin at slow.
     - minor
     - The ports table states at most 0.5 pF on each. The loop bench's third run carries
       0.5 pF on both, and a project row holds its margin at 45 deg at every corner.
     - loaded_phase_margin row
   * - R27
     - `make typ`, the README's first command, failed in a fresh clone, because no rule
       drew the core's GDS before the benches that simulate its extraction.
     - major
     - typ, corners and mc depend on the GDS, and .ci/run runs `make typ` in its clean
       clone before `make test`.
     - .ci/run
   * - R28
     - In the low gain range the offsets at `out` are referred to input through 2.3 kOhm
       instead of 18.2 kOhm, beyond the reach of the 0.25 uA DAC.
     - major
     - The low range is the high range scaled by 8 in current: a coarse DAC with a 2 uA
       LSB (the fine DAC's 2 uA cell as its unit) takes the same code, the threshold is
       thr x 2 uA, and each range keeps its own calibrated code. In the low range A3's
       diode load is cut, so A3 can carry the coarse DAC's standing current (see
       doc/failures.md, low range's 5 ns threshold).
     - low_offset (mc, 20 samples a corner, both ranges calibrated in one sample),
       low_pulse_threshold_8 and low_pulse_threshold_24 (pulse bench), rtl bench cases
       for each range's search
   * - R29
     - The first clamp rows asked for 5.3 decades of current within 0.49 V at fast, more
       than the subthreshold slope allows, with the leakage point inside the low range's
       swing.
     - blocker
     - The rows were derived from one device's curves at slow and fast
       (bench/clamp_curves.sp): `in` at or below avdd at 2 mA, leakage at in = Vm at most
       0.1 uA at fast, at most 100 fF at `in`, onset above Vm + 0.25 V.
     - overload_in_peak row; bench/clamp_curves.sp
   * - R30
     - A capacitor from avdd to `ref` leaves 1.6 to 3.5 V/V of supply error at 100 MHz.
     - major
     - A cap_cmim from avdd to `in` of about k / (1 - k) of the grounded input
       capacitance supplies the photodiode's charge as avdd moves. The bandwidth, noise
       and phase margin rows were rerun with it.
     - psrr rows psrr_1mhz, psrr_10mhz, psrr_30mhz, psrr_100mhz
   * - R33
     - At ss, 1.08 V, 105 C with wcs passives the clamp's bias sink, gated from avdd,
       fell to about 26 uA, and `in` rose 31 mV above avdd for a 2 mA return awake and
       40 mV in sleep.
     - major
     - The clamp diode takes a 60 uA sink from the bias block, a copy of iref mirrored 30
       times (55 to 69 uA over the corners). The crossings ss, 1.08 V, 105 C and ss,
       1.32 V, 105 C were added to bench/crossings.toml.
     - overload and overload_low at the two new crossings (make crossings, recorded in
       doc/crossings.md); overload_in_peak and low_overload_in_peak at every corner
   * - R34
     - The clamp's comments and design notes gave its bias and onset as if they held at
       every corner.
     - minor
     - The notes quote the bias current and the onset at each corner and crossing with
       the run that made them (make clamp-curves and make crossings).
     - doc/design_notes.md, Input clamp; doc/crossings.md
   * - R35
     - The documents described the core before the low range. In extracted whole-channel
       transients avdd drops never set det but left 4.7 mV of margin at fast, not 11.
     - minor
     - Tables regenerated from a clean run, README corrected.
     - README, datasheet
