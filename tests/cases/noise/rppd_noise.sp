* rppd thermal noise against 4kT/R, 1 to 80 MHz

.lib cornerRES.lib res_typ
.temp 27

* The resistor of the feedback path, alone, driven by a test current.
iin 0 a dc 1u ac 1
xr a 0 0 rppd w=1u l=77u b=0

.control
set num_threads=1
op
let resistance = v(a) / 1e-6
* the noise analysis opens new plots, so the value is kept in a variable
set resistance = "$&resistance"
noise v(a) iin dec 50 1e6 80e6
* inoise_total is already rms, in A
let in_rms_na = inoise_total * 1e9
let kelvin = 27 + 273.15
let expected_na = sqrt(4 * 1.380649e-23 * kelvin * 79e6 / $resistance) * 1e9
echo "resistance_ohm = $resistance"
echo "in_rms_na = $&in_rms_na"
echo "expected_na = $&expected_na"
.endc
.end
