# Part of the output of doc/datasheet.tcl, which calls it with the data folder, the
# picture, its footer and the corner. Columns: time in us, out, ref, cmp, det, code,
# awake, det_en, range_low, with the logic signals as 0 or 1.
folder = ARG1
data = folder . "/channel.dat"

set terminal pngcairo size 640,620 font ",9" noenhanced
set output ARG2
set label 1 ARG3 at screen 0.01, 0.012 font ",7" textcolor rgb "gray40"
set multiplot layout 4, 1 title "channel run at " . ARG4 margins 0.1, 0.8, 0.11, 0.93 spacing 0, 0.025
set grid
set key outside right center spacing 1.4 samplen 2
set autoscale xfix
set format x ""

# ANALOG
set ylabel "V"
plot data using 1:2 with lines lw 1.5 title "out", \
     data using 1:3 with lines lw 1.5 title "ref"
unset label 1

# LOGIC, UPPER TRACE RAISED BY 1.5
set ylabel "logic"
set yrange [-0.2 : 2.7]
set ytics ("0" 0, "1" 1, "0" 1.5, "1" 2.5)
plot data using 1:($4 + 1.5) with steps title "cmp", \
     data using 1:5 with steps title "det"

set ylabel "code b"
set yrange [0 : 63]
set ytics 16
plot data using 1:6 with steps lw 1.5 title "b"

# THREE TRACES, RAISED BY 3 AND 1.5
set ylabel "logic"
set yrange [-0.2 : 4.2]
set ytics ("0" 0, "1" 1, "1" 2.5, "1" 4)
set format x "%g"
set xlabel "time (us)"
plot data using 1:($7 + 3) with steps title "awake", \
     data using 1:($8 + 1.5) with steps title "det_en", \
     data using 1:9 with steps title "range_low"

unset multiplot
