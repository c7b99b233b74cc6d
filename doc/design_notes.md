# Design notes

These notes explain the sizes and choices behind the channel. The figures they quote
name their run and view; the results table in the README and the datasheet come from the
sign-off runs.

## TIA core

Slow corner first. A 0.13 um device at ss, -40 C has Vtn + |Vtp| of 1.04 V, more than the
1.08 V supply allows for an inverter at its trip point. `make devices` sweeps Vt (constant
current, 0.1 uA x W/L) against L at the three corners. At L = 0.3 um the sum is 0.84 V at
slow, and a self-biased inverter with Wp = 2 Wn trips at 0.49 / 0.53 / 0.58 V at slow /
typical / fast and draws 6.5 / 23.7 / 49.0 uA per um of Wn. Every TIA stage and the replica
use L = 0.3 um and P/N = 2, so every node of the chain sits at the same trip point.

- Each stage has a complementary diode load, so its gain is a ratio of transconductances.
  The loop gain is 11.5 to 14.4 over the corners on the extraction, with no feedback
  capacitor. A2's loads are 3.5 and 7 um (a2 near 3.4). They were 4 and 8 um until the
  clamp and the cancellation capacitor raised the input capacitance from 0.76 to about
  1.2 pF (extracted), which took the bandwidth at fast from 173 MHz to about 110 MHz and
  the 5 ns pulse threshold at thr = 24 to its 0.6 uA limit on the schematic. The extra
  gain buys part of the bandwidth back (122 to 141 MHz in the sign-off run), while the
  larger input capacitance keeps the phase margin at 68.5 deg at slow.
- A1 is four units of the replica: input NMOS 4 um, input PMOS 2 x 4 um, loads 1.5 and
  3 um, header 3 x 3.5 um and footer 2 x 2.625 um a unit. The load unit is 1.5 um because
  1.25 um fingers carry less current per um and raised the loop gain to 15 at slow.
- Every stage and the replica have a header and a footer at the same current density.
  Those of A1 and A2 switch, those of A3 and the replica are always on, so the drops
  match and A3 trips where A1 does.
- The switch driver makes pwr as awake OR awake delayed, and the bypass enable as
  NOT(awake AND awake delayed), so the stages are powered before the bypasses open and
  bypassed before they lose power. The footer gates (pwr) and header gates (pwr_b) are
  driven from one node through paths of equal delay, an inverter and a transmission gate
  against two inverters, so each header and footer pair switches together. In sleep small
  pull devices drive each gated stage's rails to the far supply, so the charge left on
  them goes to the supplies and not through n1 into `in`. On the extraction the bypasses
  close 3.3 to 4.1 ns before the stages lose power on sleep, and open 2.6 to 2.8 ns after
  they are powered on wake (one transient of the channel's blocks with awake toggled, not
  a bench of its own).
- The DAC cells are whole numbers of 0.125 uA units over rppd degeneration, copies of the
  bias block's diodes, so the LSB is iref/40 at every corner.
- The comparator's PMOS pair (80/0.5 um on a 32 uA tail) runs in weak inversion with its
  n-wells on the tail, and keeps 0.11 V for the tail at slow when fully steered. Both pair
  currents land on diodes and reach the one high-swing node through mirrors, and the
  output inverter is short, so the comparator recovers from the threshold's standing
  imbalance (up to 120 mV at thr = 24) in 2.3 to 2.5 ns. It draws 60 to 70 uA at tt.

The layout places A1 and the replica in six common-centroid rows (dummy, A, A, replica,
A, A, dummy) for the input, load, header and footer devices of each polarity. Rf is two
38.5 um rppd legs in series between the NMOS and PMOS regions, its input end beside A1's
gates. The clamp, its bias and both MIM capacitors fill a column on the left inside the
same tap rings, with the clamp level with A1's PMOS row and the cancellation capacitor
over it, so `in` stays short.

Every rail is sized for its peak current at fast with the kit's current-density rules
(SG13G2 process specification, section 2.15). vdd1 and vdd2 are 2.6 and 2.0 um tracks and
spines with 25 and 16 Via3 cuts, vss1 and vss2 1.6 and 1.4 um with 9, the always-on rails
0.8 um with 4, and the outer avdd and avss tracks 3.6 um. The stage outputs n1, n2, `out`
and `ref` carry their stage's current between the rows on 0.72 um with 4 cuts.
doc/rail_currents.md, written by `make rails` from the channel run at fast, compares each
rail's average and peak current with its width and cut count. The strips of the 0.13 um
headers and footers can be at most 0.3 um wide at their finger pitch, and at wake-up four
of them pass the kit's 0.6 mA for 0.03 to 0.14 ns. The kit's limits are for DC over the
lifetime, and their averages stay under 55 %.

![drawn TIA core](tia_core_layout.png)

## Input clamp

A strong return drives `in` up, because A3 saturates near avss and Rf cannot carry the
current. The clamp is a 100/0.13 um PMOS from `in` to avss in 20 fingers, its n-well on
avdd, so no junction on `in` is forward-biased while `in` stays below avdd. Its gate clg
sits one diode Vgs below avdd: a 2/0.13 um PMOS diode takes a sink from the bias block, a
2 uA copy of iref through a DAC source into a plain diode, mirrored 25 times. At in = avdd
the clamp copies the diode current about 50 times. A 0.94 pF MIM capacitor holds clg while
the clamp's Cgs couples the swing of `in`. The sink was a 1/2.5 um NMOS with its gate on
avdd until its current fell to 26 uA at ss, 1.08 V, 105 C, where `in` then passed avdd at
2 mA.

The rows come from one device's curves (bench/clamp_curves.sp, `make clamp-curves`, run by
hand outside CI, the clamp with its diode and the bias block's sink, no TIA). The onset is
the `in` voltage at which the clamp draws 1 uA, and Vm is a replica unit's trip point:

| corner | diode current | onset less Vm | leakage at Vm | current at in = avdd |
|---|---|---|---|---|
| slow (ss, 1.08 V, -40 C) | 46 uA | 0.27 V | 11 pA | 2.7 mA |
| tt | 52 uA | 0.27 V | 0.13 nA | 3.2 mA |
| fast (ff, 1.32 V, 105 C) | 58 uA | 0.27 V | under 2 nA | 3.6 mA |
| ss, 1.08 V, 105 C | 48 uA | 0.17 V | 7.4 nA | 2.7 mA |
| ss, 1.32 V, 105 C | 53 uA | 0.28 V | under 2 nA | 3.2 mA |
| ff, 1.08 V, 105 C | 54 uA | 0.15 V | 18 nA | 3.2 mA |

Hot and at the low supply the onset comes within 0.15 V of Vm and the leakage at Vm
reaches 18 nA, a fourteenth of the fine DAC's LSB, inside the 0.1 uA the plan allows.
The sink was 60 uA at first, which left the channel's sleep current just over half of its
awake current at slow, the limit of the check for a core that did not sleep. At 50 uA the
overload bench leaves `in` at least 20 mV below avdd for 2 mA at slow, ss, 1.08 V, 105 C and
ss with bcs passives, awake and asleep, in both ranges (extracted); at 40 uA `in` rose 3 mV
above avdd in sleep at slow (schematic). The
`in` swing left below the onset is then still several times the low range's, where A3's
loop gain of 20 or more holds `in` within tens of mV. The clamp adds about 55 fF at `in`.
A gate at a fixed shift below Vm was tried first and cannot hold the onset, because the
shift would have to move from 0.13 V below Vm at slow to 0.19 V above it at fast.

With the clamp alone, `out` took 17 to 19 ns to recover after a strong return: `in` sat
near Vm + 0.3 V on about 1.1 pF, and Rf alone drained it. A 6/0.13 um NMOS from `in` to
`out` with its gate on n2 conducts only while A2 and A3 are saturated (n2 high, `out`
low) and drains `in` in about 2 ns. Its gate sits at n2 - `out`, near zero in the dark,
so it leaks under 1 nA there. It compresses a DC input above about 8 uA at fast (0.7 % at
6 uA, 5 % at 10 uA). In sleep n2 is tied to `in` through the bypass, so after a strong
return it pulls `in` about 90 mV below its hold level at slow, and the sleep loop brings
it back within about 30 ns (schematic, slow). The overload bench sends one 2 mA return in
sleep, after which the channel wakes and must detect a 5 uA return.

## Supply cancellation

`in` follows the trip point, which follows avdd (k = dVm/davdd near 0.43), so every avdd
move changes the charge on the photodiode, and that charge flows through Rf while `ref`
follows Vm at once. A 14 x 14 um cap_cmim (0.30 pF) from avdd to `in` supplies it. Its
top plate is on `in` and its Metal5 bottom plate, with the larger parasitic to the
substrate, on avdd. It is k / (1 - k) of the grounded capacitance at `in`, the extracted
wiring included. Without it the psrr bench gave 0.79 to 0.82 V/V at 30 MHz and 2.1 to
2.7 V/V at 100 MHz on the extracted core.

## Low gain range

The low range is the high range scaled by 8 in current, so every voltage at `out` and at
the comparator is the same in both ranges. `low_gain` puts the core in its sleep
configuration (A1 and A2 gated and bypassed) and then:
- closes xms3, a 12/0.13 um NMOS from `in` to n2, A3's gate. The sleep bypasses, two
  minimum switches in series through n1, are far too slow for 80 MHz, and xms3's own
  thermal noise on the input capacitance sets most of the low range's noise at slow;
- closes xmrs, a 12/0.3 um NMOS from `in` to Rf2, a 3.3 kOhm rppd to `out`, in parallel
  with Rf. The switch sits at the `in` end because `in` stays at the trip point while
  `out` carries the threshold's standing imbalance, up to 0.15 V above it, where an
  NMOS at slow has no overdrive left;
- cuts A3's diode load by switching its gates to the rails through transmission gates,
  so A3's loop gain goes from 1.8 to 21 to 31. With the load on, A3 could carry the
  coarse DAC's standing current (up to 63 uA) only with `in` far from the trip point,
  and a 5 ns pulse had to slew the input capacitance back first;
- opens the cancellation capacitor's bottom plate from avdd (xmcan), which would
  otherwise add 0.3 pF at `in`. Rf2 already divides the supply error by about 6;
- moves the code to the coarse DAC (spice/trim_dac_coarse.spice): the fine DAC's 2 uA
  cell as its unit, 1, 2, 4, 8 and 16 cells a side, a 1 uA half cell and a 1 uA search
  cell. Its cells steer onto a bus that one 16/0.3 um NMOS joins to `in`, so it adds
  14 to 15 fF at `in` in the high range, and in the high range a self-biased inverter
  holds the bus near the trip point. The channel holds the fine DAC at code 32 in the
  low range.

The first low range kept A3's load and a 4.4 kOhm Rf2 with the range switch at the `out`
end. It missed the bandwidth on the extraction and the 5 ns threshold at slow, and
doc/failures.md has the steps from there. On the schematic the present design gives 67.1
to 67.9 dBOhm, 173 to 306 MHz with at most 0.2 dB of peaking, 62 to 68 deg of phase
margin, 35 to 46 nA of noise, and a 5 ns threshold 0.4 to 1.6 uA above thr x 2 uA at
thr = 8 and 24 (signoff sim on the schematic at tt, slow and fast). The extracted figures
are in the README's results table.

In the high range A3's load gates follow `out` through the transmission gates, which
carry no dc current, so A3 and its trip point are as before, and in sleep in the high
range the load is on, so the hold is unchanged.

## Trim DAC wells

The DAC's PMOS switches to `in` sit in n-wells tied to `in`, and the dump switches in
wells on the cell drain. Neither switch has body effect, which the sources need for their
headroom at slow. A well on the cell drain, as before, sat 0.3 V below `in` in a dumped
cell at fast, so its junction on `in` was forward-biased (about 1 nA, depending on the
code) and carried the overload current. The wells on `in` add about 6 fF, by estimate.

The design failures met on the way, with cause and fix, are in doc/failures.md, and the
review of the plan and of the landed channel is in doc/design_review.rst.


## Real-number model

model/lodtrim_model.sv models the analog channel node by node, and runs in Icarus beside
the calibration logic. Its equations:
- the input node, Cin dv(in)/dt = i(light) + i(mismatch) - i(DAC) - (v(in) - v(out)) / Rf;
- three inverting stages of total gain A0 with three poles, so the closed-loop
  transimpedance is Rf A / (1 + A) with the loop's dynamics; A3's own gain is the loop
  gain in sleep, and A1 and A2 share the rest;
- the DAC's level for each of the 64 codes and the search cell, taken from a table;
- the replica level, the quiescent output and the comparator's offset, so the channel's
  systematic offset is that of the transistors;
- the comparator as a lagged input difference that steers a high-swing node between the
  rails through tanh, which gives its delay against overdrive and against the standing
  imbalance of the threshold;
- sleep, in which A3 alone holds `in` through Rf, and wake, in which A1 and A2 return with
  a fitted time constant.

The model bench (bench/model.tcl, one command bench at each corner) simulates the blocks
on the same netlists as every other bench, the core extracted: the loop broken at Rf
awake and asleep, the DAC at every code held at the trip point, closed-loop levels, the
comparator's DC trip and 12 delays from standing imbalances of 37 and 110 mV with 2 to
40 mV of overdrive, and a wake transient. model/fit.tcl fits the parameters (a simplex
for the loop's poles with the Rf Cin pole divided out, and for the comparator's three
constants), and writes params.txt, which the model reads at time 0. The bench then drives
the transistors and the model with a 5 uA, 5 ns pulse at code 40 and prints the error of
the peak output (model_peak). Because the model is refitted from the same circuit, a
circuit fault moves both together, so the bench also prints the model's own
transimpedance, bandwidth, mean LSB and, after a calibration by rtl/lodtrim_cal.sv, the
smallest 5 ns pulse that sets `cmp` at thr = 8. Project rows hold those at the
specification's limits, the LSB within 0.225 to 0.275 uA so that thr x LSB stays within
0.6 uA of thr x 0.25 uA up to thr = 24.

The model steps each first-order node exactly over a fixed base step (20 ps for the
calibration, 1 ps for the pulse comparison, 100 ps in the logic's bench), lengthens the
step up to 1 ns once every node has settled to 1 uV, and waits for an input to change
once it has settled at 1 ns. Inputs are latched after each step, so a step never sees an
input before its time.

The sleep loop is fitted with two poles and the model keeps the lower one: since A3's
load is switched through transmission gates, the loop's phase at slow leaves a one-pole
fit above a few MHz (0.104 rms against the bench's 0.1 limit, 0.092 with two poles on the
extraction). The model's sleep dynamics and its wake waveform beyond the fitted time
constant are not compared with the transistors.

The low range is modelled as A3 alone: `in` as above with Rf_lo in place of Rf and its own
input capacitance, one stage of gain a_lo with one pole, the coarse DAC's 64 levels (the
fine DAC's 0.125 uA at code 32 folded in) and a 1 uA search cell. The bench fits it from
its own block runs: the low range's loop broken at fb with a double injection
(bench/model_low.sp, which also takes closed-loop levels at codes 24 to 40), the coarse
DAC's levels held at the low range's trip point (bench/model_coarse_dac.sp), and a
30 uA, 5 ns pulse at code 40 (bench/model_pulse_low.sp). Rf_lo and a_lo come from the
levels near the trip point, and A3's output resistance and pole from the double-injection
loop gain, which is exact for a one-pole A3. The levels are taken up to code 40 only,
because at slow `out` moves about a sixth less per code at code 56 than at code 24, and a
straight line over 24 to 56 missed the pulse's peak by 12 %. The input capacitance is
read at 100 MHz, where A3's Miller part has fallen with its gain (1.29 pF at 1 MHz,
0.95 pF at 100 MHz at slow). The bench prints low_peak_error_pct and the model's own
low-range transimpedance, bandwidth and mean coarse LSB, held by project rows.


## Calibration logic bench and flow

bench/rtl_bench.sv is a self-checking Icarus testbench of rtl/lodtrim_cal.sv around the
model at its typical parameters, run by bench/rtl.tcl as a command bench with no
corners. Its expected codes come from the model's own DC law (`trip_light_ua`), and its
offsets are placed half a step from each neighbour of the intended code. It covers reset
with every output known, the search over offsets of both signs up to and past the DAC's
range, `cmp` unknown for one trial and for all, thr bits split across a clock edge in
both orders, thr above 24 and the clamp at code 63, cal_en at reset release, at 51 phases
against the clock and again during a search, sleep requested during the search, a 10 uA,
10 ns light pulse on each sampling edge of every trial and swept over the search in 5 ns
steps at three offsets (the behavioural stand-in it replaced swept 2.5 ns steps at six
offsets, which around the model would take four times as long), and 5 uA and 1 uA pulses
after calibration. The low range adds range changes before any cal_en and before and after
each range's search, a change and its return inside one search, a change during a search,
changes while asleep to a searched and an unsearched range, thr and low_gain changing on
one clock in both directions, eight low-range searches with offsets past the coarse DAC's
reach, 30 uA and 10 uA pulses at thr = 8 in the low range, an unknown low_gain, and reset
while in the low range. The whole run takes about 25,500 clocks and 1.14 million model
steps, about 40 s, and it stops as a failure past 100,000 clocks.

The logic keeps one code register and one searched flag for each range. low_gain passes a
two-flop synchroniser and is loaded after two equal samples; det_en falls on that clock,
range_low and the range's code change on the next, and det_en returns two clocks later. A
range not yet searched since reset is searched then, with cal_done low, once cal_en has
risen since reset. cal_done otherwise stays high across a change, so it means that the
selected range holds a searched code and no search is running.

flow/lodtrim_cal.tcl takes the logic through the kit's stock OpenROAD flow at 20 MHz with
the slang front end, the slow and fast Liberty corners both repaired, a 5 % derate, and
the clock tree and routing settings that the kit needs here. It then times the final
database at each corner alone, with the flow's extraction, and bench/flow_figures.tcl
reads the reports. The asynchronous inputs enter synchronisers, so hold is not checked
from them, low_gain among them. With both ranges the routed logic has 464 instances on
7758 um2 (353 cells on 5835 um2 before), and `make flow` gave a worst slack of 0.351 ns at
slow and 0.120 ns at fast (hold repair keeps a 0.1 ns margin), with no route, slew,
capacitance or fanout violation. The flow takes about 3.5 minutes on two cores.

