# usage: gnuplot -e "model='MODEL.dat'; transistors='TRANSISTORS.dat'; output='column.png'" doc/plots/column.gp
# transistors can be left out. Every data file comes from measure/column.tcl

if (!exists("model") || !exists("output")) {
    exit error "column.gp: give model and output with -e"
}
files = model
names = "model"
if (exists("transistors")) {
    files = files . " " . transistors
    names = names . " transistors"
}

# a file that is missing or holds no codes stops the plot
do for [file in files] {
    undefine STATS_*
    stats file using 1:2 nooutput
    if (!exists("STATS_records") || STATS_records == 0) {
        exit error sprintf("column.gp: no codes in %s", file)
    }
}

set terminal pngcairo size 800,500 font ",9"
set output output
set multiplot layout 2,1 title "10-bit column, code density"
set xrange [0:1023]
set xtics 128
set grid
set key top right

set ylabel "DNL (LSB)"
set offsets 0, 0, graph 0.1, graph 0.1
set format x ""
plot for [index=1:words(files)] word(files, index) using 1:2 with lines title word(names, index)

set ylabel "INL (LSB)"
unset key
set xlabel "code"
set format x "%g"
plot for [index=1:words(files)] word(files, index) using 1:3 with lines title word(names, index)

unset multiplot
