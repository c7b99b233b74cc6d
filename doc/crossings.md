# Crossings of the specification ranges

The locked corners pair slow process with low supply and cold, and fast process with high
supply and hot, each with its own passives. The worst case of some rows lies between them,
so the short benches also run at five crossings of the ranges. ff_cold_high is where rppd
is lowest, which gives the lowest transimpedance.

| crossing | process | avdd, dvdd | temperature | passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ss_bcs | ss | 1.08 V | -40 C | bcs |
| ff_wcs | ff | 1.32 V | 105 C | wcs |
| ff_cold_high | ff | 1.32 V | -40 C | bcs |

The corners are in bench/crossings.toml, which holds the benches and figure scripts of
signoff/lodtrim.toml and no rows. It is not in signoff/, so CI does not run it.
`make crossings` draws the core if needed, runs ac, loop, noise, startup, pulse,
overload, psrr and channel at every crossing into build/crossings, and then runs the block
tests (`tclsh tests/test_blocks.tcl --crossings`).

## Results

Every figure below was printed by one `make crossings CORES=5` run on the design as
committed with the input clamp, the cancellation capacitor and A2's 3.5 um loads. The view
is the same for each: tia_core simulated from the extraction of build/layout/tia_core.gds,
with the trim DAC, comparator, bias and standard cells as schematics with their wire
estimates. The overload bench's 2 mA return in sleep was added after this run, so the
overload figures here come from the four awake returns only.

| figure | bench | limit | ss_cold_high | ff_hot_low | ss_bcs | ff_wcs | ff_cold_high |
|---|---|---|---|---|---|---|---|
| tz_dbohm | ac | at least 83 dBOhm | 86.1 | 84.44 | 84.35 | 86.19 | 84.33 |
| bw_mhz | ac | at least 80 MHz | 118.1 | 134 | 179.1 | 89.57 | 136.3 |
| peaking_db | ac | at most 2 dB | 0 | 0 | 0.5042 | 0 | 0 |
| in_rms_na, 1 to 80 MHz, from .noise | noise | at most 30 nA rms | 10.53 | 14.57 | 12.19 | 13.68 | 10.5 |
| pm_deg | loop | at least 45 deg | 80.35 | 78.4 | 63.14 | 85.23 | 82.66 |
| loaded_pm_deg, 0.5 pF on out and ref | loop | at least 45 deg | 69.26 | 65.28 | 46.31 | 76.51 | 73.09 |
| a0 | loop |  | 13.96 | 11.62 | 14.44 | 11.53 | 13.05 |
| crossover_mhz | loop |  | 80.87 | 85.04 | 97.99 | 66.69 | 97.78 |
| cin_pf | loop |  | 1.237 | 1.159 | 1.163 | 1.23 | 1.174 |
| sleep_pm_deg | loop | at least 45 deg | 113.2 | 120.6 | 106.2 | 123.4 | 119.7 |
| sleep_a0 | loop | 1.2 to 4 | 1.808 | 1.724 | 1.805 | 1.728 | 1.791 |
| settle_ns | startup | at most 1000 ns | 62.68 | 37.12 | 19.82 | 85.29 | 17.41 |
| excess_thr8_ua | pulse | within +-0.6 uA | 0.35 | 0.15 | 0 | 0.25 | 0.1 |
| excess_thr16_ua | pulse | within +-0.6 uA | 0.45 | 0.25 | -0.1 | 0.55 | 0.2 |
| excess_thr24_ua | pulse | within +-0.6 uA | 0.6 | 0.35 | -0.2 | 0.8 | 0.3 |
| in_peak_v | overload | at most 0 V | -0.1111 | -0.01068 | -0.01847 | -0.08801 | -0.149 |
| errors | overload | 0 | 0 | 0 | 0 | 0 | 0 |
| det_stretch_2ma_ns | overload | at most 10 ns | 4.238 | 3.942 | 6.146 | 3.37 | 3.11 |
| recovery_ns | overload | at most 15 ns | 5.483 | 5.864 | 7.267 | 5.663 | 4.615 |
| psrr_10mhz | psrr | at most 0.3 V/V | 0.00965 | 0.06673 | 0.06305 | 0.03751 | 0.0336 |
| psrr_30mhz | psrr | at most 0.3 V/V | 0.02172 | 0.1892 | 0.1816 | 0.09908 | 0.09248 |
| psrr_100mhz | psrr | at most 1 V/V | 0.06087 | 0.4854 | 0.5502 | 0.1962 | 0.2262 |
| cal_time_us | channel | at most 1.5 us | 1.161 | 1.161 | 1.161 | 1.161 | 1.161 |
| awake_mw | channel | at most 6 mW, at tt only | 1.585 | 1.331 | 0.4506 | 2.961 | 2.982 |
| sleep_mw | channel | at most 1.3 mW (stretch) | 0.5943 | 0.4736 | 0.2195 | 0.9752 | 1.014 |
| wake_error_mv | channel | at most 15 mV | 0.01196 | 0.008721 | 0.01443 | 0.01435 | 0.007982 |
| errors | channel | 0 | 0 | 0 | 0 | 0 | 0 |

Each count that makes up the channel's errors was 0 at every crossing. The pulse bench
resolves the smallest detected pulse to 0.05 uA.

One row of the project misses at a crossing:

- The 5 ns pulse threshold at ff_wcs is 0.55 uA above thr x 0.25 uA at thr = 16 and
  0.80 uA at thr = 24, against the row's 0.6 uA. It was 0.35 uA there before the clamp
  and the cancellation capacitor raised the input capacitance from 0.77 to 1.23 pF, and
  the bandwidth there fell from 135 to 90 MHz, the lowest of all corners and crossings.
  Raising A2's gain further (loads of 3 and 6 um) did not mend it (0.85 uA) and took the
  loaded phase margin at ss_bcs to 40 deg, so it stays listed in signoff/pending. The
  threshold at thr = 8 (0.25 uA) and every locked row hold there.

The closest of the other figures:

- ss_cold_high reaches 0.60 uA at thr = 24, on the row's limit.
- The loaded phase margin (0.5 pF on `out` and `ref`) is lowest at ss_bcs, 46.3 deg, with
  63.1 deg unloaded and 0.50 dB of peaking there.
- `in` stays 11 mV below avdd at ff_hot_low and 18 mV at ss_bcs for a 2 mA return.
- psrr at 100 MHz is highest at ss_bcs (0.55 V/V) and ff_hot_low (0.49 V/V), where k
  differs most from the one the capacitor was sized for.
- Bandwidth is lowest at ff_wcs (89.6 MHz), where rppd and the MIM capacitors are largest.

## Block tests

The DAC, comparator and bias decks run with the TIA input's operating point Vm at each
crossing. Vm was read from the operating point of the ac deck that signoff generated for
the crossing (the extracted core in place), with a print of v(in) added to a copy in
scratch. It was 0.597, 0.472, 0.495, 0.579 and 0.580 V at ss_cold_high, ff_hot_low,
ss_bcs, ff_wcs and ff_cold_high, and tests/test_blocks.tcl uses these rounded to 10 mV.
Against the values used before, ss_cold_high moved from 0.59 to 0.60 V and ff_wcs from
0.57 to 0.58 V.

The block tests ended with 176 passed, 0 failed and 4 listed misses (run again alone
after the misses of ss_cold_high and ff_hot_low were listed). Every miss is the DAC's
capacitance at `in` against its own 50 fF budget, which is a block budget and not a row.
It rose by about 5 fF since the switches to `in` sit in n-wells on `in`, with a 6 fF
estimate for the wells:

| case | figure | budget |
|---|---|---|
| dac/ss_cold_high/cin | 56.2 fF | 50 fF |
| dac/ff_hot_low/cin | 55.3 fF | 50 fF |
| dac/ff_wcs/cin | 60.8 fF | 50 fF |
| dac/ff_cold_high/cin | 56.5 fF | 50 fF |

## Run time

The benches took about 15 min of wall time for the five crossings with 5 cores, beside
other runs on the same machine, and the block tests 1.6 min.

## Not run

The mc bench is in bench/crossings.toml but `make crossings` does not run it, so the
offset after calibration has been held at tt, slow and fast only. The clamp's leakage at
in = Vm (bench/clamp_curves.sp) was run at slow, tt and fast only, and the channel's
errors at the crossings are the only check of it there. The crossings were not
rerun on the schematic core in this run, so extraction and schematic are not compared
here figure by figure.
