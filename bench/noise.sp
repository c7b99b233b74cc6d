* lodtrim input-referred noise, trim DAC at the calibrated code, high and low range

.lib cornerMOSlv.lib mos_tt
.include spice/lodtrim_channel.spice
.include bench/photodiode.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref 10u
riref iref 0 10meg

* CODE PINS, SET BY THE SEARCH BELOW
vsign trim_sign 0 {dvdd}
vmag4 trim_mag4 0 0
vmag3 trim_mag3 0 0
vmag2 trim_mag2 0 0
vmag1 trim_mag1 0 0
vmag0 trim_mag0 0 0
vsearch search 0 {dvdd}
vawake awake 0 {dvdd}
vlowgain low_gain 0 0
vdeten det_en 0 {dvdd}

* PHOTODIODE
iph 0 pd dc 0 ac 1
xpd in pd photodiode

xdut avdd 0 dvdd 0 in out ref iref trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ search awake low_gain det_en cmp det lodtrim_channel

.control
set num_threads=1
op
set supply = "$&v(dvdd)"

* Each range in turn: in the low range the coarse DAC takes the code and the fine DAC is
* held at code 32.
foreach low_range 0 1
  if $low_range eq 1
    alter vlowgain dc = $supply
  end
  alter vsearch dc = $supply

  * SEARCH ON OPERATING POINTS, THEN THE OPERATING CODE
  * Steps 1 to 6 are the successive approximation of the logic: the search cell is on,
  * and each trial bit is kept while cmp is high. Step 7 sets the calibrated code plus
  * the threshold 8 with the search cell off. Each op opens a new plot, so the state is
  * kept in variables, not vectors. The code b is offset binary: sign = b5 and
  * magnitude = sign ? b - 32 : 31 - b.
  set code = 0
  set weight = 32
  set step = 1
  while $step le 7
    if $step le 6
      let trial = $code + $weight
    else
      let trial = $code + 8
      let trial = trial - (trial gt 63) * (trial - 63)
      alter vsearch dc = 0
    end
    set trial = "$&trial"
    let sign = $trial gt 31.5
    let magnitude = sign * ($trial - 32) + (1 - sign) * (31 - $trial)
    alter vsign dc = $&sign * $supply
    let bit = floor(magnitude / 16) - 2 * floor(magnitude / 32)
    alter vmag4 dc = $&bit * $supply
    let bit = floor(magnitude / 8) - 2 * floor(magnitude / 16)
    alter vmag3 dc = $&bit * $supply
    let bit = floor(magnitude / 4) - 2 * floor(magnitude / 8)
    alter vmag2 dc = $&bit * $supply
    let bit = floor(magnitude / 2) - 2 * floor(magnitude / 4)
    alter vmag1 dc = $&bit * $supply
    let bit = magnitude - 2 * floor(magnitude / 2)
    alter vmag0 dc = $&bit * $supply
    op
    if $step le 6
      if v(cmp) gt $supply / 2
        set code = $trial
      end
    end
    let half = $weight / 2
    set weight = "$&half"
    let next = $step + 1
    set step = "$&next"
  end
  echo "range $low_range: calibrated code: $code, operating code: $trial"

  noise v(out) iph dec 50 1e6 80e6

  * ngspice integrates to rms values, here in A for the input-referred total.
  let in_rms = inoise_total * 1e9
  if $low_range eq 0
    echo "in_rms_na = $&in_rms"
  else
    echo "in_low_rms_na = $&in_rms"
  end

  * SPECTRUM FOR THE DATASHEET
  * noise opens the spectrum plot and then the integrated one, which is current here.
  * Plot names count on from the op plots, so the spectrum is reached by position.
  setplot previous
  set wr_singlescale
  set wr_vecnames
  if $low_range eq 0
    wrdata noise.dat inoise_spectrum
  else
    wrdata noise_low.dat inoise_spectrum
  end
end
.endc
.end
