# Rail currents of the drawn core

This note is written by layout/rail_currents.tcl from the channel run at fast (ff, 1.32 V, 105 C, extracted core) and from build/layout/tia_core_rails.txt, which layout/tia_core.tcl writes as it draws. `make rails` runs the channel bench from a copy of bench/channel.sp that also saves the device currents, then this script:

```
tclsh layout/rail_currents.tcl --run build/rails/run --drawn build/layout/tia_core_rails.txt \
    --out doc/rail_currents.md
```

The run saves the current of every header, footer and sleep pull of the extracted core, of every stage NMOS from a stage output to its footed rail, and of the drivers of pwr and pwr_b, each found by its nets in the run's netlist. A rail's current is the sum of the magnitudes of its devices' currents, which bounds the current in every part of its wiring. The average is taken over the awake stretch from 2 to 4.8 us (calibration, dark and pulses), and the peak over the whole run, wake-ups included. The outer avdd and avss tracks are held against the whole channel's avdd current, which bounds the core's share. The clamp carries no current in this run and is held against the overload rows' largest return, 2 mA for 5 ns.

The limits are the kit's for 11 years at 105 C (SG13G2 process specification, section 2.15 Maximum Current Densities): Metal2 to Metal5 0.6 mA up to 0.3 um wide and 2 mA/um above, 0.4 mA a Via1 to Via4 cut. They are DC lifetime limits, so the average is the figure that must stay under 100 %. The rails were sized so that the peak at fast stays under them too. Each row names the tightest of its parts.

## Rails

| rail | source | average (mA) | peak (mA) | drawn (um, cuts) | limit (mA) | average use | peak use |
|---|---|---|---|---|---|---|---|
| vdd1 | header | 0.878 | 4.475 | M3 2.6, M4 2.6, 25 Via3 | 5.20 (M3 2.6 um) | 17% | 86% |
| vss1 | footer | 0.878 | 2.459 | M3 1.6, M4 1.6, 9 Via3 | 3.20 (M3 1.6 um) | 27% | 77% |
| vdd2 | header | 0.628 | 3.256 | M3 2, M4 2, 16 Via3 | 4.00 (M3 2 um) | 16% | 81% |
| vss2 | footer | 0.628 | 2.004 | M3 1.4, M4 1.4, 9 Via3 | 2.80 (M3 1.4 um) | 22% | 72% |
| vdd3 | header | 0.363 | 0.438 | M3 0.8, M4 0.8, 4 Via3 | 1.60 (M3 0.8 um) | 23% | 27% |
| vss3 | footer | 0.362 | 0.596 | M3 0.8, M4 0.8, 4 Via3 | 1.60 (M3 0.8 um) | 23% | 37% |
| vddr | header | 0.219 | 0.244 | M3 0.8, M4 0.8, 4 Via3 | 1.60 (M3 0.8 um) | 14% | 15% |
| vssr | footer | 0.219 | 0.292 | M3 0.8, M4 0.8, 4 Via3 | 1.60 (M3 0.8 um) | 14% | 18% |
| vdd1, sleep pull | pull to avss | 0.000 | 0.506 | M3 0.4, 6 Via3 | 0.80 (M3 0.4 um) | 0% | 63% |
| vss1, sleep pull | pull to avdd | 0.000 | 0.513 | M3 0.4, 4 Via3 | 0.80 (M3 0.4 um) | 0% | 64% |
| vdd2, sleep pull | pull to avss | 0.000 | 0.497 | M3 0.4, 5 Via3 | 0.80 (M3 0.4 um) | 0% | 62% |
| vss2, sleep pull | pull to avdd | 0.000 | 0.502 | M3 0.4, 3 Via3 | 0.80 (M3 0.4 um) | 0% | 63% |
| n1 | NMOS to vss1 | 0.878 | 0.921 | M3 0.72, M4 0.72, 4 Via3 | 1.44 (M3 0.72 um) | 61% | 64% |
| n2 | NMOS to vss2 | 0.628 | 0.754 | M3 0.72, M4 0.72, 4 Via3 | 1.44 (M3 0.72 um) | 44% | 52% |
| out | NMOS to vss3 | 0.362 | 0.473 | M3 0.72, M4 0.72, 4 Via3 | 1.44 (M3 0.72 um) | 25% | 33% |
| ref | NMOS to vssr | 0.219 | 0.282 | M3 0.72, M4 0.72, 4 Via3 | 1.44 (M3 0.72 um) | 15% | 20% |
| avdd, outer track | channel avdd | 2.247 | 6.797 | M3 3.6 | 7.20 (M3 3.6 um) | 31% | 94% |
| avdd, inner tracks | pwr and pwr_b drivers | 0.000 | 1.557 | M3 1.2, M4 1.2, 9 Via3 | 2.40 (M3 1.2 um) | 0% | 65% |
| avss, outer track | channel avdd and iph | 2.247 | 6.797 | M3 3.6 | 7.20 (M3 3.6 um) | 31% | 94% |
| avss, inner tracks | pwr and pwr_b drivers | 0.000 | 1.600 | M3 1.2, M4 1.2, 9 Via3 | 2.40 (M3 1.2 um) | 0% | 67% |
| clamp, in and avss | overload, 5 ns | - | 2.000 | M3 1.2, M4 1.2, 9 Via3 | 2.40 (M3 1.2 um) | - | 83% |

## Strips

Each strip of a header, footer or stage device carries a share of its rail's current by the channel width it serves, as every device of a stage sits at the same trip point when quiet. The strip runs on Metal1 and the device's own Metal2 strap to a Metal2 stub, and drops through via2 cuts onto its track. The worst strip of each rail is listed.

| rail | share | average (mA) | peak (mA) | drawn (um, cuts) | limit (mA) | average use | peak use | time over (ns) |
|---|---|---|---|---|---|---|---|---|
| vdd1 | 0.167 | 0.146 | 0.746 | stub 0.2, 6 Via2 | 0.60 (stub 0.2 um) | 24% | 124% | 0.07 |
| vss1 | 0.250 | 0.219 | 0.615 | stub 0.2, 4 Via2 | 0.60 (stub 0.2 um) | 37% | 102% | 0.03 |
| vdd2 | 0.250 | 0.157 | 0.814 | stub 0.2, 5 Via2 | 0.60 (stub 0.2 um) | 26% | 136% | 0.07 |
| vss2 | 0.500 | 0.314 | 1.002 | stub 0.2, 3 Via2 | 0.60 (stub 0.2 um) | 52% | 167% | 0.13 |
| vdd3 | 0.500 | 0.181 | 0.219 | stub 0.2, 2 Via2 | 0.60 (stub 0.2 um) | 30% | 37% | 0.00 |
| vss3 | 1.000 | 0.362 | 0.596 | stub 0.2, 2 Via2 | 0.60 (stub 0.2 um) | 60% | 99% | 0.00 |
| vddr | 0.667 | 0.146 | 0.162 | stub 0.2, 2 Via2 | 0.60 (stub 0.2 um) | 24% | 27% | 0.00 |
| vssr | 1.000 | 0.219 | 0.292 | stub 0.2, 2 Via2 | 0.60 (stub 0.2 um) | 37% | 49% | 0.00 |

The strips of vdd1, vss1, vdd2 and vss2 pass the limit at their peaks, which come with the wake-ups, for the time given over the whole run. Their 0.13 um devices put the strips 0.51 um apart, which leaves room for a stub of at most 0.3 um (0.6 mA), while their averages stay within the limit.
