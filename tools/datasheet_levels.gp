# Static level error
#
# Run it as
#   gnuplot -e "table='TABLE'; output='PLOT.png'; caption='RUN'" tools/datasheet_levels.gp

if (!exists("table") || !exists("output") || !exists("caption")) {
    print "datasheet_levels: set table, output and caption with -e"
    exit status 1
}

# Page and axes
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set bmargin 5
set label 1 "Run: ".caption at screen 0.5, 0.025 center font "sans,8"
set title "Static error of each level, gain and offset fitted to the end levels"
set xlabel "Ideal level (share of full scale)"
set ylabel "Error (% of full scale)"
set xrange [-1.1:1.1]
set yrange [-0.11:0.11]
set ytics 0.02
set grid xtics ytics lc rgb "#dddddd"
set key outside right top vertical Left reverse width -2

# Three corners at both ranges and the limits
plot table using 1:2 with linespoints pt 7 lc rgb "#1f5ab4" title "tt, high range", \
    table using 1:3 with linespoints pt 6 dt 2 lc rgb "#1f5ab4" title "tt, low range", \
    table using 1:4 with linespoints pt 7 lc rgb "#2e8b3a" title "slow_cold, high range", \
    table using 1:5 with linespoints pt 6 dt 2 lc rgb "#2e8b3a" title "slow_cold, low range", \
    table using 1:6 with linespoints pt 7 lc rgb "#cc2828" title "fast_hot, high range", \
    table using 1:7 with linespoints pt 6 dt 2 lc rgb "#cc2828" title "fast_hot, low range", \
    0.1 with lines dt 3 lw 1.5 lc rgb "#000000" title "limit", \
    -0.1 with lines dt 3 lw 1.5 lc rgb "#000000" notitle
