# Part of the output of doc/datasheet.tcl, which calls it with the data folder, the
# picture, its footer, the corners and the limits of the gain and bandwidth rows of the
# high range and then of the low range. Each corner has CORNER_high.dat and CORNER_low.dat.
folder = ARG1
corners = ARG4
gain_limits = ARG5
bandwidth_limits = ARG6
low_gain_limits = ARG7
low_bandwidth_limits = ARG8

set terminal pngcairo size 640,440 font ",9" noenhanced
set output ARG2
set logscale x
set xlabel "frequency (MHz)"
set ylabel "transimpedance (dBOhm)"
set grid
set key outside right top
set bmargin 5
lowest = word(low_gain_limits, 1) + 0
do for [i = 1 : words(low_gain_limits)] {
    lowest = (word(low_gain_limits, i) + 0 < lowest) ? word(low_gain_limits, i) + 0 : lowest
}
set yrange [lowest - 24 : *]
set label 1 ARG3 at screen 0.01, 0.02 font ",7" textcolor rgb "gray40"

# LIMITS
# The high range's gain limits are black, the low range's gray.
do for [i = 1 : words(gain_limits)] {
    set arrow from graph 0, first word(gain_limits, i) + 0 to graph 1, first word(gain_limits, i) + 0 nohead dt 2 lc rgb "black"
}
do for [i = 1 : words(low_gain_limits)] {
    set arrow from graph 0, first word(low_gain_limits, i) + 0 to graph 1, first word(low_gain_limits, i) + 0 nohead dt 2 lc rgb "gray50"
}
bandwidths = bandwidth_limits . " " . low_bandwidth_limits
do for [i = 1 : words(bandwidths)] {
    set arrow from first word(bandwidths, i) + 0, graph 0 to first word(bandwidths, i) + 0, graph 1 nohead dt 3 lc rgb "black"
}

plot for [i = 1 : words(corners)] folder . "/" . word(corners, i) . "_high.dat" \
         using 1:2 with lines lw 2 lc i title columnheader(2), \
     for [i = 1 : words(corners)] folder . "/" . word(corners, i) . "_low.dat" \
         using 1:2 with lines lw 2 dt 2 lc i title columnheader(2), \
     keyentry with lines dt 2 lc rgb "black" title "high gain limit", \
     keyentry with lines dt 2 lc rgb "gray50" title "low gain limits", \
     keyentry with lines dt 3 lc rgb "black" title "bandwidth limit"
