# Verification record

## What was run

Every figure of the README's results table and of doc/datasheet.md comes from one run of
`.ci/run` in a fresh clone of the committed design, with the low range drawn into the core
(git clone into a folder beside the project's own, an empty HOME, CI=true), followed by
`make datasheet` in that clone. It exited 0 after 2571 s on 8 cores, with no other job
running on the machine.

- `make typ` drew the core from its script and ran the whole channel at tt on the
  extraction: 0 errors, cal_time 1.161 us, awake power 1.414 mW, and 0.596 mW in the low
  range in the dark.
- `make test`: the project's own tests, 1127 cases passed with five listed misses. Two
  are the fine DAC block's capacitance at `in` (56 fF at tt and 57 fF at fast against its
  own 50 fF budget, since the switches to `in` sit in n-wells on `in`). Three are the
  coarse DAC block's capacitance at `in` in the low range, through the closed range switch
  (306, 226 and 320 fF at code 63 at tt, slow and fast against its own 20 fF budget).
- `signoff run signoff/lodtrim.toml` ended SIGNOFF PASS: 56 of 56 rows met on the
  extracted core, the model and the routed logic, in both ranges, and all seven planted
  faults caught. Its benches took 1587 s and its faults 672 s.
- `signoff run signoff/tia_core.toml` ended SIGNOFF PASS: DRC clean, LVS matched (84
  devices and 9 ports, with Rf2, the range and cancellation switches and A3's gated load
  in the core), core_bandwidth met at the three corners (128.5 MHz at fast), the layout
  fault caught.

Planted faults, each a patch that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| bypass_closed_awake | the bypass switches' gates swapped, in the schematic and the layout script | transimpedance, 73.9 dBOhm at fast |
| range_switch_gate_swapped | the range switch xmrs gated by lg_b instead of lg, in both views, so Rf2 is in the loop in the high range | low_transimpedance, 86.0 dBOhm at slow |
| driver_never_gates | the driver's NOR and NAND inputs tied to avdd, so the core never sleeps | sleep_loop_gain, 14.4 at slow |
| clamp_gate_on_avdd | the clamp's gate on avdd instead of its mirror diode, in both views, so it never conducts | overload_in_peak, `in` 0.58 V above avdd at slow |
| replica_gate_on_in | the replica's input gate drawn on `in` in the layout alone | LVS |
| bias_diode_half_units | the bias block's NMOS reference diode with 40 fingers in place of 80 | model_lsb, 0.310 uA at fast |
| either_sample_keeps_bit | one sample of `cmp` keeps a trial bit | rtl_bench, 13 cases |
| range_keeps_old_code | the threshold add reads the code of the range selected before the clock | rtl_bench, 8 cases |

Outside CI, run for this record on the core's GDS built from the same layout script:
- A flat space check, not part of the project, of the merged Metal2 for the kit's rule
  beside lines wider than 0.39 um found no two shapes closer than 0.24 um over a run of
  more than 1 um where one of them is wider than 0.39 um. The kit's KLayout deck, as the
  sign-off runs it and run alone with every table but density, reports no such place
  here, but it also passes a GDS of this core with 0.45 um stubs 0.23 um apart, so it
  does not stand as a check of that rule here.

Outside CI, and not rerun for this record:
- `make crossings` was last run on the core before the low range. doc/crossings.md holds
  its figures, and the pending row for the 5 ns pulse threshold at ff, 105 C, 1.32 V with
  wcs passives comes from that run.
- `make rails` was last run on the core before the low range, and doc/rail_currents.md
  holds its table.
- The clamp's device curves in doc/design_notes.md (Input clamp) come from `make
  clamp-curves` with the clamp's sink taken from the bias block.
- Scratch transients, not committed, on the core before the low range: avdd drops and
  rises of 60 to 300 mV within 1, 2 and 5 ns in the dark after a calibration at thr = 8,
  and ac, loop, pulse and psrr with the photodiode at 0.3 and 0.7 pF at slow and fast.
  The README gives the photodiode figures as those of that core.
- The README's avdd statement is taken from the design review's whole-channel transients
  of the current extracted core (finding R35), read from its record. The channel was
  calibrated by the logic and held at thr = 8, with avdd from a stiff source and dvdd
  steady. No drop or rise set det at tt, slow or fast. At fast a 60 mV drop in 1 ns left
  4.7 mV of the dark margin and a 100 mV drop in 5 ns left 10.3 mV, against 17.9 and
  19.7 mV at slow.
- The measurement scripts (bench/*_figures.tcl, layout/rail_currents.tcl and
  doc/datasheet.tcl) are tested on synthetic data with known answers, in both orders where
  they pick a worst, and on missing and garbled input.

Not run:
- `make crossings`, `make rails`, `make cal-yield` and `make schematic` on the current
  core, and mc at the crossings. doc/cal_yield/ holds the records of the design before
  the clamp.
- Returns above 2 mA, and strong returns in sleep other than one 2 mA return a range.
- An avdd disturbance other than a single step, and the photodiode's spread on the
  current core.
- Antenna and density rules on the core, and the flow's own DRC and LVS (the flow's
  `make lvs` fails as installed).
- The model against the transistors at thr = 16 and 24, its wake waveform beyond the
  fitted time constant, and any model of the clamp or the cancellation capacitor beyond
  the input capacitance that the loop fit takes in.

## Figures beside the results table

The figures below are from the same run, on the extracted core.

The drawn core passes DRC in the kit's KLayout deck and LVS in netgen, and measures
86.8 x 114.9 um (9972 um2). Magic extracts 869 fF of wiring capacitance, of which 68 fF
is on `in` and 49 fF on `out`.

The offset before calibration over the 60 samples lies between -0.48 and +0.77 uA, and
after it between -0.128 and +0.122 uA. In the low range it lies between -1.06 and
+0.94 uA after calibration. The loop gain is 11.5 to 14.4 with its crossover at 79 to
85 MHz, and the input capacitance seen by the photodiode current, the photodiode's own
0.49 pF included, is 1.16 to 1.22 pF (loop bench). The loaded run, with 0.5 pF on `out`
and on `ref`, keeps 53.5 deg of phase margin at slow. In the low range the loop gain is
21.6 to 30.5, the crossover 89 to 172 MHz and the input capacitance 1.56 to 1.66 pF.

The startup bench ramps both supplies and iref over 1 us, and out, ref, vbn and vbp are
within 10 mV of their final values 55 to 93 ns after the ramp ends (93 ns at slow).

The channel run also prints how far the input node and the reference move when the core
is gated (worst of the three corners): `in` moves by up to 16 mV at sleep entry and
17 mV at wake, and `ref` by up to 20 mV and 66 mV. After a sleep of three clocks the
output is within 0.009 mV of its quiescent value 20 ns after wake-up, and 50 ns after a
range change it is within 3.1 mV of its new dark level.

For a 2 mA, 5 ns return the overload bench gives `in` 32 / 64 / 96 mV below avdd, det
7.3 / 4.2 / 3.2 ns longer than the light and recovery in 6.0 / 5.7 / 5.4 ns at slow / tt /
fast. For the 2 mA return in sleep `in` stays 23 / 46 / 72 mV below avdd. In the low
range the overload_low bench gives `in` at least 23 mV below avdd, det at most 4.1 ns
longer than the light and recovery within 6.6 ns. psrr at 30 MHz is 0.106 / 0.129 /
0.196 V/V and at 100 MHz 0.30 / 0.37 / 0.53 V/V at tt / slow / fast in the high range,
and at most 0.14 and 0.38 V/V in the low range.

Rows that are not met, or whose part is not built, are listed with their reasons in
signoff/pending, which CI prints.

## CI wall time

`.ci/run` installs Tcl, tcllib, make and gnuplot from Debian, prints signoff/pending,
builds the logic image and the core's GDS, and runs `make typ` beside `make test`. In the
run above it took 2571 s in all: about 20 s for the packages (already installed on the
machine), the logic image and the GDS, 590 s for `make typ` beside the tests, about 260 s
for the project's own tests, 2259 s for signoff/lodtrim.toml (1587 s of benches, 672 s of
planted faults) and 28 s for signoff/tia_core.toml. The channel bench took about 10 min at
tt on one thread, beside the tests. The times are read from the run's log and the times
of the files it wrote.
