# Slice sweep plot
#
# Turns the table of tools/slice_sweep.tcl into a PNG. Run it as
#   gnuplot -e "table='TABLE'; output='PLOT.png'; arrivals='ARRIVALS'; corner='CORNER'" tools/slice_sweep_plot.gp

if (!exists("table") || !exists("output") || !exists("arrivals") || !exists("corner")) {
    print "slice_sweep_plot: set table, output, arrivals and corner with -e"
    exit status 1
}

# Page and axes
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set title sprintf("Model, %s, arrivals from %s", corner, arrivals)
set xlabel "Largest slice-to-slice spread of the switching instants (ns)"
set ylabel "Largest residual against the tone (dBc)"
set xrange [0:*]
set yrange [-100:-30]
set ytics 10
set grid xtics ytics lc rgb "#dddddd"
set key inside top right

# Model points with their factors, and the two limits
plot table using 2:3 with linespoints pt 7 ps 0.8 lw 1.5 lc rgb "#1f5ab4" title "largest residual, labelled with its factor", \
    table using 2:3:(sprintf("%s", stringcolumn(1))) with labels offset 0,0.9 font "sans,8" notitle, \
    -70 with lines dt 2 lw 1.5 lc rgb "#cc2828" title "model_spur limit, -70 dBc", \
    -55 with lines dt 3 lw 1.5 lc rgb "#000000" title "spur_high limit, -55 dBc"
