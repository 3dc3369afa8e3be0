# Slice sweep plot
#
# Turns the tables of tools/slice_sweep.tcl into a PNG. Run it as
#   gnuplot -e "scaled='TABLE'; whole='TABLE'; slow='TABLE'; output='PLOT.png'; corner='CORNER'" tools/slice_sweep_plot.gp
# scaled holds the sweep of the flat placement's deviations at 5 MHz and
# 2.75 MHz, whole the sweep of whole slices moved at the same tones, and slow
# the same at 1 MHz and 551 kHz.

if (!exists("scaled") || !exists("whole") || !exists("slow") || !exists("output") || !exists("corner")) {
    print "slice_sweep_plot: set scaled, whole, slow, output and corner with -e"
    exit status 1
}

# Page and axes
set terminal pngcairo size 720,440 font "sans,9" noenhanced
set output output
set title sprintf("Model at %s: largest residual against the slice-to-slice spread", corner)
set xlabel "Largest slice-to-slice spread of the switching instants (ns)"
set ylabel "Largest residual against the tone (dBc)"
set xrange [0:0.13]
set yrange [-110:-40]
set ytics 10
set grid xtics ytics lc rgb "#dddddd"
set key inside bottom right box opaque
set arrow from 0.04, graph 0 to 0.04, graph 1 nohead dt 4 lw 1.2 lc rgb "#555555"
set label "slice_skew limit, 0.04 ns" at 0.041, -45 font "sans,8"

# Model points, and the two limits
plot scaled using 2:3 with linespoints pt 7 ps 0.8 lw 1.5 lc rgb "#1f5ab4" \
        title "5 / 2.75 MHz, flat placement's deviations scaled", \
    whole using 2:3 with linespoints pt 5 ps 0.8 lw 1.5 lc rgb "#c07000" \
        title "5 / 2.75 MHz, slices 0 and 3 moved as a whole", \
    slow using 2:3 with linespoints pt 9 ps 0.9 lw 1.5 lc rgb "#2a8a2a" \
        title "1 MHz / 551 kHz, slices 0 and 3 moved as a whole", \
    -70 with lines dt 2 lw 1.5 lc rgb "#cc2828" title "model_spur limit, -70 dBc (1 MHz / 551 kHz)", \
    -55 with lines dt 3 lw 1.5 lc rgb "#000000" title "spur_high limit, -55 dBc (5 / 2.75 MHz)"
