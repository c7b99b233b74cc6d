# Part of the output of doc/datasheet.tcl, which calls it with the data folder, the
# picture, its footer and the corners.
folder = ARG1
corners = ARG4

set terminal pngcairo size 640,400 font ",9" noenhanced
set output ARG2
set xlabel "time (ns)"
set ylabel "out (V)"
set grid
set key outside right top
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.02 font ",7" textcolor rgb "gray40"

plot for [i = 1 : words(corners)] folder . "/" . word(corners, i) . "_transistors.dat" \
         using 1:2 with lines lw 2 lc i title columnheader(2), \
     for [i = 1 : words(corners)] folder . "/" . word(corners, i) . "_model.dat" \
         using 1:2 with lines lw 2 dt 2 lc i title columnheader(2)
