# Part of the output of doc/datasheet.tcl, which calls it with the data folder, the
# picture, its footer and the corners. Each corner has CORNER_high.dat and CORNER_low.dat.
folder = ARG1
corners = ARG4

set terminal pngcairo size 640,400 font ",9" noenhanced
set output ARG2
set logscale xy
set xlabel "frequency (MHz)"
set ylabel "input-referred noise (pA/sqrt(Hz))"
set grid
set key outside right top
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.02 font ",7" textcolor rgb "gray40"

plot for [i = 1 : words(corners)] folder . "/" . word(corners, i) . "_high.dat" \
         using 1:2 with lines lw 2 lc i title columnheader(2), \
     for [i = 1 : words(corners)] folder . "/" . word(corners, i) . "_low.dat" \
         using 1:2 with lines lw 2 dt 2 lc i title columnheader(2)
