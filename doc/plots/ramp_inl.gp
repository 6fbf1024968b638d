# usage: gnuplot -e "tt='TT.dat'; slow='SS.dat'; fast='FF.dat'; output='ramp_inl.png'" doc/plots/ramp_inl.gp
# each data file holds ramp voltage and endpoint deviation in mV, from doc/plots/plot_data.tcl inl

if (!exists("tt") || !exists("slow") || !exists("fast") || !exists("output")) {
    exit error "ramp_inl.gp: give tt, slow, fast and output with -e"
}
files = tt . " " . slow . " " . fast
names = "tt ss\\_cold ff\\_hot"

do for [file in files] {
    undefine STATS_*
    stats file using 1:2 nooutput
    if (!exists("STATS_records") || STATS_records < 100) {
        exit error sprintf("ramp_inl.gp: too few points in %s", file)
    }
}

set terminal pngcairo size 800,500 font ",9"
set output output
set title "Trimmed imaging ramp, deviation from the endpoint line, 0.35 to 1.15 V"
set xlabel "ramp (V)"
set ylabel "deviation (mV)"
set xrange [0.35:1.15]
set yrange [-0.44:0.44]
set grid
set key bottom center horizontal
plot for [index=1:3] word(files, index) using 1:2 with lines linewidth 1.5 title word(names, index), \
     0.44 with lines dashtype 2 linecolor "gray40" title "limit", \
     -0.44 with lines dashtype 2 linecolor "gray40" notitle
