# usage: gnuplot -e "spectrum='NOISE.dat'; output='noise.png'" doc/plots/noise.gp
# the data file holds frequency, total and one column a block, from doc/plots/plot_data.tcl noise

if (!exists("spectrum") || !exists("output")) {
    exit error "noise.gp: give spectrum and output with -e"
}
undefine STATS_*
stats spectrum using 1:2 nooutput
if (!exists("STATS_records") || STATS_records < 10) {
    exit error sprintf("noise.gp: too few points in %s", spectrum)
}
columns = STATS_columns

set terminal pngcairo size 800,500 font ",9"
set output output
set title "Output current noise at code 64, output at 1.2 V, ff\\_hot"
set xlabel "frequency (Hz)"
set ylabel "current density (A/sqrt(Hz))"
set logscale xy
set format y "10^{%L}"
set format x "10^{%L}"
set grid
set key top right
set key autotitle columnhead
plot for [column=2:columns] spectrum using 1:(sqrt(column(column))) with lines linewidth (column == 2 ? 2 : 1)
