# Part of the output of doc/datasheet.tcl, which calls it with the data folder, the
# picture, its footer, the corners, the limits of the offset rows and the sample count.
folder = ARG1
corners = ARG4
limits = ARG5
samples = ARG6 + 0

set terminal pngcairo size 640,400 font ",9" noenhanced
set output ARG2
set xlabel "mismatch sample"
set ylabel "offset (uA)"
set xrange [0 : samples + 1]
set grid
set key outside right top
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.02 font ",7" textcolor rgb "gray40"

# LIMITS
do for [i = 1 : words(limits)] {
    set arrow from graph 0, first word(limits, i) + 0 to graph 1, first word(limits, i) + 0 nohead dt 2 lc rgb "black"
}

# Corners are spread a little along x so that their points do not cover each other.
plot for [i = 1 : words(corners)] folder . "/" . word(corners, i) . ".dat" \
         using ($1 + 0.2 * (i - 2)):2 with points pt 6 ps 0.8 lc i title columnheader(2), \
     for [i = 1 : words(corners)] folder . "/" . word(corners, i) . ".dat" \
         using ($1 + 0.2 * (i - 2)):3 with points pt 7 ps 0.8 lc i title columnheader(3), \
     keyentry with lines dt 2 lc rgb "black" title "row limits"
