# Verification record

## What was run

Every figure of the README's results table and of doc/datasheet.md comes from one run of
`.ci/run` in a fresh clone of the committed design (git clone into a folder beside the
project's own, an empty HOME, CI=true), followed by `make datasheet` in that clone. It
exited 0 after 1416 s on 8 cores, with nothing else running on the machine.

- `make typ` drew the core from its script and ran the whole channel at tt on the
  extraction: 0 errors, cal_time 1.161 us, awake power 1.407 mW.
- `make test`: the project's own tests, 799 cases passed with two listed misses, the DAC
  block's capacitance at `in` (56 fF at tt and 57 fF at fast against its own 50 fF budget,
  since the switches to `in` sit in n-wells on `in`).
- `signoff run signoff/lodtrim.toml` ended SIGNOFF PASS: 37 of 37 rows met on the
  extracted core, the model and the routed logic, and all five planted faults caught.
  Its benches took 648 s and its faults 327 s.
- `signoff run signoff/tia_core.toml` ended SIGNOFF PASS: DRC clean, LVS matched
  (the core now holds the clamp, its bias, the recovery NMOS and both MIM capacitors),
  core_bandwidth met at the three corners (125 MHz at fast), the layout fault caught.

Planted faults, each a patch that signoff applies to a copy:

| fault | slip | caught by |
|---|---|---|
| bypass_closed_awake | the bypass switches' gates swapped, in the schematic and the layout script | transimpedance, 73.9 dBOhm at fast |
| driver_never_gates | the driver's NOR and NAND inputs tied to avdd, so the core never sleeps | sleep_loop_gain, 14.4 at slow |
| clamp_gate_on_avdd | the clamp's gate on avdd instead of its mirror diode, in both views, so it never conducts | overload_in_peak, `in` 0.58 V above avdd at slow |
| replica_gate_on_in | the replica's input gate drawn on `in` in the layout alone | LVS |
| bias_diode_half_units | the bias block's NMOS reference diode with 40 fingers in place of 80 | model_lsb, 0.310 uA at fast |
| either_sample_keeps_bit | one sample of `cmp` keeps a trial bit | rtl_bench, 13 cases |

Outside CI:
- `make crossings` ran ac, loop, noise, startup, pulse, overload, psrr and channel at the
  five crossings of the specification ranges on the extracted core, and the block tests
  there. Every locked row held. The 5 ns pulse threshold at ff, 105 C, 1.32 V with wcs
  passives misses its project row at thr = 16 and 24 (0.55 and 0.80 uA against 0.6) and is
  listed in signoff/pending. The figures are in doc/crossings.md.
- `make rails` ran the channel at fast with the rails' currents saved and wrote
  doc/rail_currents.md.
- `make clamp-curves` ran the clamp's device curves at slow, tt and fast.
- Scratch transients, not committed: avdd drops and rises of 60 to 300 mV within 1, 2
  and 5 ns in the dark after a calibration at thr = 8 (whole channel, extracted at slow
  and fast, schematic at tt), and ac, loop, pulse and psrr with the photodiode at 0.3 and
  0.7 pF at slow and fast on the extracted core. Their figures are in the README's limits
  of use.
- The measurement scripts (bench/*_figures.tcl, layout/rail_currents.tcl and
  doc/datasheet.tcl) are tested on synthetic data with known answers, in both orders where
  they pick a worst, and on missing and garbled input.

Not run:
- mc at the crossings, and the clamp's leakage at the crossings other than through the
  channel's errors there.
- Returns above 2 mA, and strong returns in sleep other than the overload bench's one
  2 mA return.
- The avdd edge transients at tt on the extraction, and an avdd disturbance other than a
  single step.
- Antenna and density rules on the core, and the flow's own DRC and LVS (the flow's
  `make lvs` fails as installed).
- The model against the transistors at thr = 16 and 24, its wake waveform beyond the
  fitted time constant, and any model of the clamp or the cancellation capacitor beyond
  the input capacitance that the loop fit takes in.
- `make cal-yield` and `make schematic` were not rerun on this design; doc/cal_yield/ holds
  the records of the design before the clamp.

## Figures beside the results table

The drawn core passes DRC in the kit's KLayout deck and LVS in netgen, and measures
80.9 x 113.6 um (9186 um2). Magic extracts 773 fF of wiring capacitance, of which 64 fF
is on `in` and 52 fF on `out`.

The offset before calibration over the 60 samples lies between -0.53 and +0.49 uA, and
after it between -0.125 and +0.121 uA (extracted). The loop gain is 11.5 to 14.4 with its
crossover at 79 to 85 MHz, and the input capacitance seen by the photodiode current, the
photodiode's own 0.49 pF included, is 1.16 to 1.23 pF (extracted, loop bench). The
loaded run, with 0.5 pF on `out` and on `ref`, keeps 52.6 deg of phase margin at slow.

The channel run also prints how far the input node and the reference move when the core
is gated (extracted, worst of the three corners): `in` moves by up to 23 mV at sleep entry
and 16 mV at wake, and `ref` by up to 11 mV and 59 mV. The wake-up kick on `ref` was 29 mV
before the clamp column and the wider rails were drawn. After a sleep of three clocks the
output is within 0.010 mV of its quiescent value 20 ns after wake-up.

For a 2 mA, 5 ns return the overload bench gives `in` 21 / 60 / 86 mV below avdd, det
7.0 / 4.1 / 3.1 ns longer than the light and recovery within 5.6 ns at slow / tt / fast
(extracted). For the 2 mA return in sleep `in` stays 12 / 42 / 61 mV below avdd. psrr at 30 MHz is 0.084 / 0.108 / 0.173 V/V and at 100 MHz 0.19 / 0.25 /
0.43 V/V at tt / slow / fast.

Rows that are not met, or whose part is not built, are listed with their reasons in
signoff/pending, which CI prints.

## CI wall time

`.ci/run` installs Tcl, tcllib, make and gnuplot from Debian, prints signoff/pending, runs
`make typ` and then `make test`. In the run above it took 1416 s in all: about 260 s for
the packages and `make typ` (the core's GDS and the channel at tt), about 110 s for the
project's own tests, 975 s for signoff/lodtrim.toml (648 s of benches, 327 s of planted
faults) and about 20 s for signoff/tia_core.toml. The run before, on the design without
the overload bench's sleep case, took 1456 s, and the one before this, on the same design, 1529 s. The channel bench takes about 6 min a corner
on one thread, the overload bench about 2 min and the psrr bench a few seconds. The
clamp's planted fault reruns the overload bench at the three corners. One mc sample takes about 50 s
at tt on the extracted core, against a budget of 30 s, and the rtl bench about 50 s
against a plan of 20 s, because each of its 800 or so calibrations steps the model.
