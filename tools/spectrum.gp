# harmonics of the four outputs from the model's 200-cycle spectrum, in dBc
set terminal pngcairo size 640,420 font "sans,10"
set output out
set datafile separator ","
set xlabel "harmonic"
set ylabel "level (dBc)"
set yrange [-120:0]
set xrange [1.5:9.5]
set xtics 1
set grid
set key top right
plot data skip 1 using 1:2 with linespoints pt 7 title "OUT0", \
     '' skip 1 using 1:3 with linespoints pt 5 title "OUT90", \
     '' skip 1 using 1:4 with linespoints pt 6 dt 2 title "OUT180", \
     '' skip 1 using 1:5 with linespoints pt 4 dt 2 title "OUT270"
