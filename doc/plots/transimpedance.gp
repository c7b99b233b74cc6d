# Part of the output of doc/datasheet.tcl, which calls it with the data folder, the
# picture, its footer, the corners and the limits of the gain and bandwidth rows.
folder = ARG1
corners = ARG4
gain_limits = ARG5
bandwidth_limits = ARG6

set terminal pngcairo size 640,400 font ",9" noenhanced
set output ARG2
set logscale x
set xlabel "frequency (MHz)"
set ylabel "transimpedance (dBOhm)"
set grid
set key bottom left
set bmargin 5
set yrange [word(gain_limits, 1) - 30 : *]
set label 1 ARG3 at screen 0.01, 0.02 font ",7" textcolor rgb "gray40"

# LIMITS
do for [i = 1 : words(gain_limits)] {
    set arrow from graph 0, first word(gain_limits, i) + 0 to graph 1, first word(gain_limits, i) + 0 nohead dt 2 lc rgb "black"
}
do for [i = 1 : words(bandwidth_limits)] {
    set arrow from first word(bandwidth_limits, i) + 0, graph 0 to first word(bandwidth_limits, i) + 0, graph 1 nohead dt 3 lc rgb "black"
}

plot for [corner in corners] folder . "/" . corner . ".dat" using 1:2 with lines lw 2 title columnheader(2), \
     keyentry with lines dt 2 lc rgb "black" title "gain limit", \
     keyentry with lines dt 3 lc rgb "black" title "bandwidth limit"
