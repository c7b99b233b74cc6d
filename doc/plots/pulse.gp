# Part of the output of doc/datasheet.tcl, which calls it with the data folder, the
# picture, its footer, the corners and the threshold step in uA.
folder = ARG1
corners = ARG4
step = ARG5 + 0

set terminal pngcairo size 640,400 font ",9" noenhanced
set output ARG2
set xlabel "thr"
set ylabel "smallest 5 ns pulse that sets cmp (uA)"
set xrange [0 : *]
set yrange [0 : *]
set grid
set key top left
set bmargin 5
set label 1 ARG3 at screen 0.01, 0.02 font ",7" textcolor rgb "gray40"

plot x * step with lines lc rgb "black" title sprintf("thr x %g uA", step), \
     folder . "/band.dat" using 1:3 with linespoints dt 2 pt 1 lc rgb "gray50" title "row limits", \
     folder . "/band.dat" using 1:4 with linespoints dt 2 pt 1 lc rgb "gray50" notitle, \
     for [i = 1 : words(corners)] folder . "/" . word(corners, i) . ".dat" \
         using ($1 + 0.3 * (i - 2)):2 with points pt 7 ps 1 lc i title columnheader(2)
