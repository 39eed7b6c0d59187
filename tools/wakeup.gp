# the four output currents and PD from power-down release to settling, from a wakeup run
set terminal pngcairo size 900,420 font "sans,10"
set output out
set xlabel "time (us)"
set ylabel "output current (uA)"
set y2label "PD (V)"
set y2range [-0.2:4]
set ytics nomirror
set y2tics 0, 1.8, 1.8
set key outside right
set grid
plot data using ($1*1e6):($2*1e6) with lines lw 0.6 title "OUT0", \
     data using ($1*1e6):($3*1e6) with lines lw 0.6 title "OUT90", \
     data using ($1*1e6):($4*1e6) with lines lw 0.6 title "OUT180", \
     data using ($1*1e6):($5*1e6) with lines lw 0.6 title "OUT270", \
     data using ($1*1e6):6 axes x1y2 with lines lw 1.5 lc "black" title "PD"
