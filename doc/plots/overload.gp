# Part of the output of doc/datasheet.tcl, which calls it with the data folder, the
# picture, its footer and the corners. Columns: time in ns from the start of the 2 mA
# return, light in mA, avdd, in and out in V.
folder = ARG1
corners = ARG4

set terminal pngcairo size 640,560 font ",9" noenhanced
set output ARG2
set label 1 ARG3 at screen 0.01, 0.012 font ",7" textcolor rgb "gray40"
set multiplot layout 3, 1 title "2 mA return and a 5 uA return 50 ns later" margins 0.1, 0.8, 0.12, 0.93 spacing 0, 0.025
set grid
set key outside right center spacing 1.3 samplen 2
set autoscale xfix
set format x ""

# LIGHT
set ylabel "light (mA)"
plot for [i = 1 : words(corners)] folder . "/" . word(corners, i) . ".dat" \
    using 1:2 with lines lw 1.5 lc i title columnheader(2)
unset label 1

# INPUT AGAINST THE SUPPLY
set ylabel "V"
plot for [i = 1 : words(corners)] folder . "/" . word(corners, i) . ".dat" \
         using 1:4 with lines lw 1.5 lc i title columnheader(4), \
     for [i = 1 : words(corners)] folder . "/" . word(corners, i) . ".dat" \
         using 1:3 with lines lw 1 dt 2 lc i title columnheader(3)

# OUTPUT
set ylabel "out (V)"
set format x "%g"
set xlabel "time from the start of the 2 mA return (ns)"
plot for [i = 1 : words(corners)] folder . "/" . word(corners, i) . ".dat" \
    using 1:5 with lines lw 1.5 lc i title columnheader(5)

unset multiplot
