# Spectrum plot
#
# Turns the data table of tools/spectrum.tcl into a PNG, with the run that
# made the record named at the foot. Run it as
#   gnuplot -e "table='TABLE'; output='PLOT.png'; caption='RUN'" tools/spectrum_plot.gp

if (!exists("table") || !exists("output") || !exists("caption")) {
    print "spectrum_plot: set table, output and caption with -e"
    exit status 1
}

# Page and axes
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set bmargin 5
set label 1 "Run: ".caption at screen 0.5, 0.025 center font "sans,8"
set xlabel "Frequency (MHz)"
set ylabel "Level against the tone (dBc)"
set xrange [0:20]
set yrange [-140:5]
set xtics 2.5
set ytics 20
set grid ytics lc rgb "#dddddd"
set key outside top center horizontal
floor = -140

# Measured stems, residual marks and the spur limits
# Column 5 tells the bins where the ideal product holds a line from those
# where it holds none, so the two kinds of stem get their own colours.
plot table using 1:(floor):(0):($5 == 1 && $2 > floor ? $2 - floor : 0) \
        with vectors nohead lw 2 lc rgb "#1f5ab4" title "measured, line of the ideal", \
    table using 1:(floor):(0):($5 == 0 && $2 > floor ? $2 - floor : 0) \
        with vectors nohead lw 2 lc rgb "#8fb0e0" title "measured, no line in the ideal", \
    table using 1:4 with points pt 7 ps 0.6 lc rgb "#cc2828" title "residual", \
    -55 with lines dt 2 lw 1.5 lc rgb "#000000" title "spur limit, high range", \
    -50 with lines dt 3 lw 1.5 lc rgb "#666666" title "spur limit, low range"
