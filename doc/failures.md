# Design failures

Each entry is a design failure met while building lodtrim, with its cause and its fix.

## Inverter trip point fell as the PMOS got wider

The first trip-point sweep of a self-biased inverter gave a trip point and a current that
fell when Wp/Wn went from 2 to 4 at every corner. The PMOS was drawn as one finger of
20 to 40 um. The kit's PSP model gives nonsense beyond about 10 um a finger: a 30 um
single-finger PMOS carried a tenth of the current of a 10 um one at the same bias.
Every device in the project now has fingers of at most 5 um (ng), and the sweep in
bench/devices.sp uses 4 um fingers.

## Peaking of 2.4 dB at slow once the blocks were loaded

The first TIA sizes were set with 20 fF on `out` and 50 fF of DAC at `in`, and gave 67 deg
of phase margin at slow. With the real comparator (its 100 um input pair puts about
0.2 pF on `out`) and the real DAC, the loop bench gave 50 deg and the ac bench 2.36 dB of
peaking at slow, over the 2 dB limit. Making A3 larger made it worse, because A3's own
input then loaded n2. The loop gain of 18 at slow was the cause, with the n1 and n2 poles
too close to the 154 MHz crossover. A1's load was widened from 4 to 5 um (a1 from 4 to
3.2) and A2 was doubled. The margin is now 64 deg at slow and the peaking 0.37 dB, with
the loop gain at 13.

## Input-referred noise read as 0.1 mA

The first noise bench printed 102706 nA. It took the square root of ngspice's
inoise_total, which ngspice already integrates to an rms value. The bench now prints
inoise_total itself, and tests/test_noise_units.tcl holds a 20 kOhm rppd alone to 4kT/R
over 1 to 80 MHz (8.1 nA), which also shows that the kit's poly resistor makes noise.

## Code search in the noise bench did not converge

The first noise bench swept one source through the 64 codes and decoded it to the pins
with B-sources built from floor(). Source stepping scales that source too, so the pins
jumped and the operating point failed at code 53. The bench now sets each pin by `alter`
and runs the six trial codes of the search as separate operating points.

## Comparisons in ngspice control lines wrote files

`if v(cmp) > 0.6` in a `.control` section is read as a redirection into a file named 0.6,
so the condition never held and the search returned code 0. Every comparison in the
benches now uses gt, lt, ge and le.

## A vector vanished after the next analysis

Each `op`, `ac` or `noise` opens a new plot, and a vector made with `let` in the plot
before is no longer found. The search state and every value needed across analyses are
kept in variables (`set`), not vectors.

## wrdata wrote one column twice

The loop bench's input capacitance was complex because it divided by `frequency`, which
is complex in an AC plot, so wrdata wrote its real and imaginary parts under one name.
The figure script took the second, zero. The bench now uses real(frequency), and the
reader fails on a repeated column name.
