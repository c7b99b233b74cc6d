* lodtrim threshold for 5 ns light pulses at thr = 8, 16 and 24, and at thr = 8 and 24 in the low range

.lib cornerMOSlv.lib mos_tt
.include spice/lodtrim_channel.spice
.include bench/photodiode.spice

* SUPPLIES AND BIAS
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
iiref 0 iref 10u
riref iref 0 10meg

* CODE PINS, SET BY THE SEARCHES BELOW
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
* Dark at the operating point. Each trial below sets a 5 ns pulse with 0.5 ns edges
* from 0.5 ns. vpd carries the photocurrent.
iph 0 pd_source pwl(0 0 1 0)
vpd pd_source pd 0
xpd in pd photodiode

xdut avdd 0 dvdd 0 in out ref iref trim_sign trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ search awake low_gain det_en cmp det lodtrim_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
op
set supply = "$&v(dvdd)"

* offset-binary code b: sign = b5, magnitude = sign ? b - 32 : 31 - b
define trim_magnitude(b) (b gt 31.5) * (b - 32) + (b lt 31.5) * (31 - b)
define trim_bit(b, k) floor(trim_magnitude(b) / 2^k) - 2 * floor(trim_magnitude(b) / 2^(k + 1))

* Each range in turn. In the low range the coarse DAC takes the code, the fine DAC is
* held at code 32, the LSB is 2 uA and the bracket runs from thr x 2 uA - 4.8 uA to
* + 8 uA, 0.4 uA wide after five halvings.
foreach low_range 0 1
  if $low_range eq 0
    set stem = pulse_thr
    set lsb = 0.25
    set below = 0.6
    set above = 1.0
    set thresholds = ( 8 16 24 )
  else
    alter vlowgain dc = $supply
    set stem = pulse_low_thr
    set lsb = 2.0
    set below = 4.8
    set above = 8.0
    set thresholds = ( 8 24 )
  end

  * CALIBRATED CODE
  * The successive approximation of the logic on operating points: the search cell is
  * on, and each trial bit is kept while cmp is high. Each op opens a new plot, so the
  * state is kept in variables, not vectors.
  alter vsearch dc = $supply
  alter iph pwl = [ 0 0 1 0 ]
  set code = 0
  set weight = 32
  while $weight ge 1
    let trial = $code + $weight
    alter vsign dc = ($&trial gt 31.5) * $supply
    alter vmag4 dc = trim_bit($&trial, 4) * $supply
    alter vmag3 dc = trim_bit($&trial, 3) * $supply
    alter vmag2 dc = trim_bit($&trial, 2) * $supply
    alter vmag1 dc = trim_bit($&trial, 1) * $supply
    alter vmag0 dc = trim_bit($&trial, 0) * $supply
    op
    if v(cmp) gt $supply / 2
      let kept = $code + $weight
      set code = "$&kept"
    end
    let half = $weight / 2
    set weight = "$&half"
  end
  echo "range $low_range: calibrated code: $code"

  * PULSE SEARCH
  * For each threshold the code is b_cal + thr with the search cell off. Five halvings
  * of the bracket set its final width. Each trial starts from the dark operating point
  * and runs 7.5 ns past its pulse. It is written to its own file, and the figure script
  * judges every trial again from its waveform.
  alter vsearch dc = 0
  foreach thr $thresholds
    let operating = $code + $thr
    let operating = operating - (operating gt 63) * (operating - 63)
    alter vsign dc = ($&operating gt 31.5) * $supply
    alter vmag4 dc = trim_bit($&operating, 4) * $supply
    alter vmag3 dc = trim_bit($&operating, 3) * $supply
    alter vmag2 dc = trim_bit($&operating, 2) * $supply
    alter vmag1 dc = trim_bit($&operating, 1) * $supply
    alter vmag0 dc = trim_bit($&operating, 0) * $supply
    echo "range $low_range: thr $thr: operating code $&operating"

    let bound = $thr * $lsb - $below
    set low = "$&bound"
    let bound = $thr * $lsb + $above
    set high = "$&bound"
    set trial = 1
    while $trial le 5
      let middle = ($low + $high) / 2
      set amplitude = "$&middle"
      alter iph pwl = [ 0 0 0.5n 0 1n {$amplitude}u 6n {$amplitude}u 6.5n 0 14n 0 ]
      tran 0.1n 14n
      let cmp_peak = vecmax(v(cmp))
      if cmp_peak gt $supply / 2
        set high = $amplitude
      else
        set low = $amplitude
      end
      let iph = i(vpd)
      wrdata {$stem}{$thr}_{$trial}.dat iph cmp dvdd
      let next = $trial + 1
      set trial = "$&next"
    end
    echo "range $low_range: thr $thr: bracket $low to $high uA"
  end
end
.endc
.end
