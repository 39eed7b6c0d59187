# the four output currents over the last 3 us of a spectrum run
set terminal pngcairo size 900,420 font "sans,10"
set output out
set xlabel "time (us)"
set ylabel "output current (uA)"
set key outside right
set grid
stats data using 1 nooutput
tend = STATS_max
set xrange [(tend - 3e-6) * 1e6 : tend * 1e6]
plot data using ($1*1e6):($2*1e6) with lines title "OUT0", \
     data using ($1*1e6):($3*1e6) with lines title "OUT90", \
     data using ($1*1e6):($4*1e6) with lines title "OUT180", \
     data using ($1*1e6):($5*1e6) with lines title "OUT270"
