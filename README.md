# lodtrim

lodtrim is one self-calibrating readout channel for the receiver array of a direct
time-of-flight LiDAR sensor on IHP SG13G2, built on the kit's 1.2 V sg13_lv devices.
A photodiode drives a three-stage inverter TIA with one 20 kOhm rppd feedback resistor.
A continuous-time comparator compares the TIA output with a replica of the first stage,
and a sign-magnitude trim DAC at the TIA input cancels the offset of that comparison.
At power-up a 6-bit successive-approximation search sets the DAC in the dark and then
adds a threshold code from pins, so the detection threshold referred to input current
is the same in every channel. Between shots the channel can sleep: the first two stages
are power-gated and bypassed, and the third stage alone holds the input node through
the feedback resistor, so the channel wakes without a new search.

```
                     avdd                                        dvdd
  photodiode           |                                           |
  0.49 pF, 50 Ohm ─in─┬──[A1]──n1──[A2]──n2──[A3]──┬── out ──┐     lodtrim_cal (RTL)
                      │   S1 bypass   S2 bypass     │         │     sync, SAR, + thr
                      ├──────────── Rf 20k ─────────┘   comparator ── cmp ──┬──► logic
                      │                              replica ─ ref ─┘        └─[AND]─ det
                      │                                                          ▲ det_en
                      └── trim_dac ◄── trim_sign, trim_mag[4:0], search ◄── logic
                             ▲ vbn, vbp                   awake ─► tia_core
                           bias ◄── iref 10 uA
```

## Results

Every figure below comes from `signoff run signoff/lodtrim.toml`, as `make test` ran it in
a fresh clone on 2026-12-21, on the schematic netlists with junction areas and estimated wire loads. No row
has been held on an extracted layout yet, because the core is not drawn. Slow is ss,
1.08 V, -40 C with wcs passives, fast is ff, 1.32 V, 105 C with bcs passives. The worst
corner is given for each row.

| row | limit | worst figure | corner | bench | view |
|---|---|---|---|---|---|
| transimpedance | at least 83 dBOhm | 84.43 dBOhm | fast | ac | schematic |
| bandwidth | at least 80 MHz | 204 MHz | fast | ac | schematic |
| peaking | at most 2 dB | 0.32 dB | slow | ac | schematic |
| noise, 1 to 80 MHz, from .noise | at most 30 nA rms | 12.0 nA rms | fast | noise | schematic |
| offset after calibration, 20 seeds a corner | within +-0.6 uA | -0.127 uA | tt, seed 6 | mc | schematic |
| offset_tight (stretch) | within +-0.3 uA | -0.127 uA | tt, seed 6 | mc | schematic |
| wake, 20 ns after wake-up | at most 15 mV | 0.007 mV | slow | channel | schematic |
| cal_time | at most 1.5 us | 1.16 us | all | channel | schematic, logic co-simulated |
| awake power | at most 6 mW | 1.32 mW | tt | channel | schematic |
| sleep power (stretch) | at most 1.3 mW | 0.87 mW | fast | channel | schematic |
| function_typ | 0 errors | 0 | tt | channel | schematic, logic co-simulated |
| function | 0 errors | 0 | every corner | channel | schematic, logic co-simulated |
| phase margin, awake | at least 45 deg | 64.8 deg | slow | loop | schematic |
| phase margin, sleep | at least 45 deg | 105.9 deg | slow | loop | schematic |
| start-up after the supply ramp | at most 1000 ns | 64 ns | slow | startup | schematic |
| model_peak | at most 10 % | not built | | | pending |
| rtl_bench, reset_unknowns | 0 | not built as a bench | | | pending |
| slack_slow, slack_fast, route_violations | at least 0 ns, 0 | not built | | | pending |

The offset before calibration over the same 60 samples lies between -0.62 and +0.06 uA.
The loop gain is 11.8 to 13.1 with its crossover at 119 to 134 MHz, and the input
capacitance seen by the photodiode current, the photodiode's own 0.49 pF included, is
0.73 to 0.75 pF.

Rows that are not met, or whose bench is not built, are listed with their reasons in
signoff/pending, which CI prints.

## Tools

The project needs these tools, as installed on the project's machines:

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. |
| ngspice 45 | every circuit simulation, with d_cosim for the logic |
| Icarus Verilog 13 | the calibration logic, its bench and its co-simulation |
| IHP SG13G2 kit 0.3.0 | models and standard cells, under $PDK_ROOT |
| Tcl 8.6 | figure scripts and tests (installed by .ci/run from Debian) |

signoff judges more than the figures: it also checks the copied limits against the lock.
While open items remain, `signoff run` ends SIGNOFF OPEN, which is not a sign-off.

## Commands

On a fresh machine with the tools above, two commands do the set-up and the check:

    make typ     # the whole channel at typical: ramp, calibration, dark, pulses, sleep, wake
    make test    # the project's own tests, then signoff run on every configuration in signoff/

`make corners` repeats the channel run at slow and fast, and `make mc` runs the co-simulated
calibration with 20 mismatch samples at each corner and prints the offset before and after
trim. `make devices` runs the device sweep that chose the channel length. `make layout`,
`make model`, `make cal-yield` and `make datasheet` are not built yet and say so.

CI runs `.ci/run`, which installs Tcl and make from Debian, prints signoff/pending and
runs `make test`. On 8 cores the whole of `.ci/run` took 280 to 316 s in fresh clones with an empty HOME, of which
the sign-off run took 256 to 286 s (about 35 CPU-minutes, most of it the 60 mismatch samples and the
three channel runs). A machine with 2 cores will need about four times as long.

## Using the channel

| port | direction | function |
|---|---|---|
| avdd, avss | supply | analog supply, 1.08 to 1.32 V |
| dvdd, dvss | supply | logic and boundary cells, same range |
| in | analog | photodiode input, TIA summing node. Photocurrent flows into it. |
| out, ref | analog | TIA output and replica reference, for probing |
| iref | analog | 10 uA reference current sourced into the bias block |
| trim_sign, trim_mag[4:0], search | digital in | DAC code and the search cell, from the logic |
| awake | digital in | 1 awake, 0 sleep, from the logic |
| det_en | digital in | unmasks det |
| cmp | digital out | raw comparator output, to the logic |
| det | digital out | cmp AND det_en, to the time-to-digital converter |

The logic (rtl/lodtrim_cal.sv) has clk (20 MHz), rst_n, cal_en, sleep, thr[4:0] and cmp as
inputs, and drives the code, search, awake, det_en and cal_done.

Normal operation:
- Hold rst_n low until 1 us after the supply ramp ends, so the bias lines and the TIA
  have settled. There is no ready counter in the logic.
- Raise cal_en, at reset release at the earliest. The search takes 24 clocks and cal_done
  rises 1.16 us after the cal_en edge. det_en rises with cal_done.
- Photocurrent above thr x 0.25 uA pulls out below ref and sets det. thr is clamped to
  24 (6 uA), which leaves room for a calibrated code of up to 39. A change of thr takes
  effect after two equal samples, with no new search.
- Raise sleep to sleep. det_en falls one clock before awake, and rises one clock after
  awake on wake, so det stays masked while the bypasses switch. The code is kept.

## Design notes

Slow corner first. A 0.13 um device at ss, -40 C has Vtn + |Vtp| of 1.04 V, more than the
1.08 V supply allows for an inverter at its trip point. `make devices` sweeps Vt (constant
current, 0.1 uA x W/L) against L at the three corners. At L = 0.3 um the sum is 0.84 V at
slow, and a self-biased inverter with Wp = 2 Wn trips at 0.49 / 0.53 / 0.58 V at slow /
typical / fast and draws 6.5 / 23.7 / 49.0 uA per um of Wn. Every TIA stage and the replica
use L = 0.3 um and P/N = 2, so every node of the chain sits at the same trip point.

- Each stage has a complementary diode load, so its gain is a ratio of widths: 3.2, 3 and
  2 for A1, A2 and A3. The loop gain is 11.8 to 13.1 over the corners, with no feedback
  capacitor.
- A1 has 16 um of NMOS input in four units. The replica is one unit of A1 with its load,
  input tied to output. The input capacitance, photodiode included, is 0.73 to 0.75 pF.
- Every stage and the replica have a header and a footer at the same current density.
  Those of A1 and A2 switch, those of A3 and the replica are always on, so the drops
  match and A3 trips where A1 does.
- The switch driver makes pwr as awake OR awake delayed, and the bypass enable as
  NOT(awake AND awake delayed), so the stages are powered before the bypasses open and
  bypassed before they lose power. The overlap is 1.7 to 1.9 ns on wake and 2.0 to
  2.2 ns on sleep at the three corners, from one transient of the core alone with awake
  toggled (schematic, not a bench of its own).
- The DAC cells are whole numbers of 0.125 uA units over rppd degeneration, copies of the
  bias block's diodes, so the LSB is iref/40 at every corner.
- The comparator's PMOS pair (100/0.5 um) runs in weak inversion with its n-wells on the
  tail, and keeps 0.16 V for the tail at slow.

The design failures met on the way, with cause and fix, are in doc/failures.md, and the
review of the plan is in doc/design_review.rst.

## Verification

What was run for the figures above, and what was not:
- `make test` in a fresh clone: 400 cases of the project's own tests passed, with one
  listed miss (the DAC block's capacitance at `in` reads 51 fF at fast against its own
  50 fF budget, because the budget predates the wire estimate of its output bus; the
  channel's whole input capacitance is inside its budget). Then `signoff run
  signoff/lodtrim.toml` ended SIGNOFF OPEN, with every row met on the schematic and the
  six rows that have no bench yet listed in signoff/pending.
- The planted fault tests/faults/bypass_closed_awake.patch swaps the gates of the bypass
  switches so that they are closed while awake. signoff plants it in a copy and the
  transimpedance row fails there, as it must.
- The measurement scripts (bench/*_figures.tcl) are tested on synthetic data with known
  answers, on broken input, and in tests/test_noise_units.tcl a 20 kOhm rppd alone is held
  to 4kT/R, which shows that the kit's poly resistor makes noise and that ngspice's
  integrated noise is read as an rms value.
- The calibration logic passes its own Icarus bench (tests/rtl) around a behavioural
  stand-in for the channel, including the reset test, an unknown `cmp`, threshold bits
  split across a clock edge and the clamp of the threshold. It is co-simulated with the
  transistors in the channel and mc benches.
- `make crossings` ran ac, loop, noise, startup and channel once at ss, -40 C, 1.32 V, at
  ff, 105 C, 1.08 V, and at each process corner with its passives swapped. Every figure
  held its row there (worst: transimpedance 84.25 dBOhm and peaking 0.96 dB at ss with
  bcs passives). The block tests of the DAC, comparator and bias ran there too
  (`tclsh tests/test_blocks.tcl --crossings`): 134 cases passed, with one listed miss,
  the DAC's 54 fF at `in` at ff with wcs passives against its own 50 fF budget.
- Not run: no layout, so no DRC, LVS or extracted netlist; no real-number model; no
  OpenROAD flow of the logic. These stand in signoff/pending.

## Files

| folder | contents |
|---|---|
| spice/ | one block a file: tia_core, trim_dac, comparator, bias, and the channel netlist |
| rtl/ | the calibration logic and its co-simulation shell |
| bench/ | ngspice testbenches, the photodiode model, the co-simulation wrapper and the figure scripts |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | the project's own tests, tests/cases for inputs written here, tests/faults for planted faults |
| doc/ | design review table and design failure notes |
