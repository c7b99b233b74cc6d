# Design failures

Each entry is a design failure met while building lodtrim, with its cause and its fix.

## Inverter trip point fell as the PMOS got wider

The first trip-point sweep of a self-biased inverter gave a trip point and a current that
fell when Wp/Wn went from 2 to 4 at every corner. The PMOS was drawn as one finger of
20 to 40 um. The kit's PSP model gives nonsense beyond about 10 um a finger: a 30 um
single-finger PMOS carried a tenth of the current of a 10 um one at the same bias.
Every device in the project now has fingers of at most 5 um (ng), and the sweep in
bench/devices.sp uses 4 um fingers.
