# usage: gnuplot -e "cold='M20C.dat'; room='27C.dat'; hot='85C.dat'; output='sweep.png'" doc/plots/sweep.gp
# one data file a temperature, each from measure/code_sweep.tcl

if (!exists("cold") || !exists("room") || !exists("hot") || !exists("output")) {
    exit error "sweep.gp: give cold, room, hot and output with -e"
}
files = cold . " " . room . " " . hot
names = "-20 27 85"

set datafile missing "?"

# a file that is missing or holds fewer than 128 codes stops the plot
do for [file in files] {
    undefine STATS_*
    stats file using 1:2 nooutput
    if (!exists("STATS_records") || STATS_records != 128) {
        exit error sprintf("sweep.gp: %s does not hold 128 codes", file)
    }
}

set terminal pngcairo size 800,500 font ",9"
set output output
set multiplot layout 2,1 title "End-of-window voltage against trim code"
set xrange [0:127]
set xtics 16
set grid
set key top left

set ylabel "end voltage (V)"
set format x ""
plot for [index=1:3] word(files, index) using 1:2 with lines title word(names, index) . " C", \
     1.2 with lines dashtype 2 linecolor "gray40" title "vref"

set ylabel "DNL (steps)"
unset key
set offsets 0, 0, graph 0.1, graph 0.1
set xlabel "code"
set format x "%g"
plot for [index=1:3] word(files, index) using 1:4 with linespoints pointsize 0.4 title word(names, index) . " C"

unset multiplot
