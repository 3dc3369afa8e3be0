# Spur against corner
#
# Run it as
#   gnuplot -e "table='TABLE'; output='PLOT.png'; caption='RUN'" tools/datasheet_spur.gp

if (!exists("table") || !exists("output") || !exists("caption")) {
    print "datasheet_spur: set table, output and caption with -e"
    exit status 1
}

# Page and axes
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set bmargin 5
set label 1 "Run: ".caption at screen 0.5, 0.025 center font "sans,8"
set title "Largest residual against the ideal product, DC to 20 MHz, difference mode"
set xlabel "Corner"
set ylabel "Largest residual against the tone (dBc)"
set xrange [-0.5:2.5]
set yrange [-80:-45]
set ytics 5
set grid ytics lc rgb "#dddddd"
set key outside right top vertical Left reverse width -2

# Both ranges and their limits
plot table using ($1 - 0.08):3:xticlabels(2) with points pt 7 ps 1.2 lc rgb "#1f5ab4" title "high range", \
    table using ($1 - 0.08):3:(sprintf("%.1f", $3)) with labels right offset -1,0 notitle, \
    table using ($1 + 0.08):4 with points pt 5 ps 1.2 lc rgb "#e08a1e" title "low range", \
    table using ($1 + 0.08):4:(sprintf("%.1f", $4)) with labels left offset 1,0 notitle, \
    -55 with lines dt 2 lw 1.5 lc rgb "#1f5ab4" title "limit, high range", \
    -50 with lines dt 3 lw 1.5 lc rgb "#e08a1e" title "limit, low range"
