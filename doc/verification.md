# Verification record

## What was run

What was run for the figures above, and what was not:
- `make test` in a fresh clone: 756 cases of the project's own tests passed, with one
  listed miss (the DAC block's capacitance at `in` reads 51 fF at fast against its own
  50 fF budget, which predates the wire estimate of its output bus; the channel's whole
  input capacitance is inside its budget). Then `signoff run signoff/tia_core.toml`
  ended SIGNOFF PASS (DRC clean, LVS matched, core_bandwidth met at the three corners, the
  planted layout fault caught) and `signoff run signoff/lodtrim.toml` ended SIGNOFF PASS,
  every row met on the extracted core, the model and the routed logic, and its four
  planted faults caught.
- Planted faults, each a patch that signoff applies to a copy: bypass_closed_awake swaps
  the gates of the bypass switches in the schematic and the layout script and fails the
  transimpedance row; driver_never_gates ties the driver's NOR and NAND inputs to avdd,
  so the core never sleeps, and fails the sleep loop gain row; replica_gate_on_in draws
  the replica's input gate on `in` in the layout alone and fails LVS;
  bias_diode_half_units draws the bias block's NMOS reference diode with 40 fingers in
  place of 80, which raises every DAC cell's current, and fails the model's LSB row
  (0.310 uA at fast, 0.291 at tt, 0.272 at slow); either_sample_keeps_bit lets one sample
  of `cmp` keep a trial bit and fails the rtl bench (13 cases fail). Each fault in the drawn core redraws the GDS in its build step.
- The measurement scripts (bench/*_figures.tcl) are tested on synthetic data with known
  answers, on broken input, and in tests/test_noise_units.tcl a 20 kOhm rppd alone is held
  to 4kT/R, which shows that the kit's poly resistor makes noise and that ngspice's
  integrated noise is read as an rms value.
- The calibration logic passes the rtl bench around the model (cases above, worst
  cal_en phase 1.20 us), and is co-simulated with the transistors in the channel and mc
  benches.
- `make crossings` ran ac, loop, noise, startup, pulse and channel once on the extracted
  core at ss, -40 C, 1.32 V, at ff, 105 C, 1.08 V, at each process corner with its
  passives swapped, and at ff, -40 C, 1.32 V with bcs passives. Every figure held its row
  there. The closest were transimpedance 84.25 dBOhm at ff, -40 C, bcs, peaking 0.98 dB
  and phase margin 60.1 deg at ss with bcs passives, and a pulse excess of +0.35 uA at ff
  with wcs passives. The block tests of the DAC, comparator and bias ran there too: 178
  cases passed, with two listed misses, the DAC's 51 and 54 fF at `in` against its own
  50 fF budget. mc was not run at the crossings. The figures are in doc/crossings.md.
- The model's fit, its parameter file reader and the figure scripts of the model, rtl,
  flow, cal-yield and datasheet steps are tested on known inputs and broken ones
  (tests/test_model_*.tcl, test_rtl.tcl, test_flow_*.tcl, test_cal_yield.tcl,
  test_datasheet.tcl).
- Not run: antenna and density rules on the core; the flow's own DRC and LVS (the flow's
  `make lvs` fails as installed); the model against the transistors at thr = 16 and 24,
  and its wake waveform beyond the fitted time constant.


## Figures beside the results table

The drawn core passes DRC in the kit's KLayout deck and LVS in netgen, and measures
51.9 x 83.5 um (4346 um2). Magic extracts 488 fF of wiring capacitance, of which 22 fF
is on `in` and 21.5 fF on `out`.

The pulse threshold is the smallest 5 ns pulse that sets `cmp`, less thr x 0.25 uA, with
the code set by pins at the calibrated code plus thr. The offset before calibration over
the 60 samples lies between -0.81 and +0.65 uA, and after it between -0.126 and +0.117 uA
(extracted). The loop gain is 10.3 to 12.6 with its
crossover at 108 to 115 MHz, and the input capacitance seen by the photodiode current,
the photodiode's own 0.49 pF included, is 0.754 to 0.758 pF (extracted).

The channel run also prints how far the input node and the reference move when the core
is gated (extracted, worst of the three corners): `in` moves by up to 26 mV at sleep entry
and 30 mV at wake, of which about 14 mV is the expected shift of the hold level, and `ref`
by up to 5 mV and 29 mV. After a sleep of three clocks the output is within 0.010 mV of its
quiescent value 20 ns after wake-up.

`make cal-yield` ran 2000 calibrations a corner by the logic on the fitted models, with
offsets before calibration drawn from the spread of the mc samples (mean -0.19 to -0.05 uA,
sigma 0.29 to 0.36 uA). None fell outside +-0.3 uA, and the worst residual was 0.133 uA
(model, from the sign-off run of the CI clone). The model's DAC has no mismatch and the
model no noise, so these records test the search and its centring, not the DAC's
mismatch. The records and their summary are in doc/cal_yield/.

Rows that are not met, or whose bench is not built, are listed with their reasons in
signoff/pending, which CI prints.

## CI wall time

CI runs `.ci/run`, which installs Tcl, tcllib, make and gnuplot from Debian, prints
signoff/pending and runs `make test`. On 8 cores the whole of `.ci/run` took 1064 s in a
fresh clone with an empty HOME, of which the benches of signoff/lodtrim.toml took 726 s
and its four planted faults 151 s. The run before, on the same design, took 888 s in all.
The rtl bench takes about 50 s alone, against a plan of 20 s, because each of its 800 or
so calibrations steps the model. One mc sample takes
51 s alone at tt on the extracted core, against a budget of 30 s. The deck was shortened
from 126 s (the clock runs only around the search, the ramps are shorter, reltol is
1e-3), and the rest is the device evaluation of about 11,000 Newton iterations at 4 ms
each. The 60 samples take about 45 CPU-minutes.
