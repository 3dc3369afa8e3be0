# Tone against corner
#
# Run it as
#   gnuplot -e "table='TABLE'; output='PLOT.png'; caption='RUN'" tools/datasheet_tone.gp

if (!exists("table") || !exists("output") || !exists("caption")) {
    print "datasheet_tone: set table, output and caption with -e"
    exit status 1
}

# Page and axes
set terminal pngcairo size 640,400 font "sans,9" noenhanced
set output output
set bmargin 5
set label 1 "Run: ".caption at screen 0.5, 0.025 center font "sans,8"
set title "Tone at F1 - F2, difference mode, high range"
set xlabel "Corner"
set ylabel "Tone against 1 mA full scale (dBFS)"
set xrange [-0.5:2.5]
set yrange [-6.6:-4.3]
set ytics 0.5
set grid ytics lc rgb "#dddddd"
set key outside right top vertical Left reverse width -2

# Measured tone, ideal and limits
plot table using 1:3:xticlabels(2) with points pt 7 ps 1.2 lc rgb "#1f5ab4" title "measured", \
    table using 1:3:(sprintf("%.3f", $3)) with labels offset 0,1.2 notitle, \
    -5.44 with lines dt 2 lw 1.5 lc rgb "#000000" title "ideal -5.44", \
    -4.44 with lines dt 3 lw 1.5 lc rgb "#cc2828" title "limits, every corner", \
    -6.44 with lines dt 3 lw 1.5 lc rgb "#cc2828" notitle
