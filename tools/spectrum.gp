# harmonics of the four outputs from the model's 200-cycle spectrum, in dBc
set terminal pngcairo size 640,420 font "sans,10"
set output out
set datafile separator ","
set xlabel "harmonic"
set ylabel "level (dBc)"
set yrange [-120:0]
set xtics 1
set grid
set key bottom right
set style data histogram
set style histogram clustered gap 1
set style fill solid 0.8
plot data skip 1 using 2:xtic(1) title "OUT0", '' skip 1 using 3 title "OUT90", \
     '' skip 1 using 4 title "OUT180", '' skip 1 using 5 title "OUT270"
