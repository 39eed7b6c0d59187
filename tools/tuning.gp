# oscillation frequency against IB1 from a sweep run
set terminal pngcairo size 640,420 font "sans,10"
set output out
set datafile separator ","
set xlabel "IB1 (uA)"
set ylabel "frequency (MHz)"
set grid
set key off
plot data skip 1 using 1:2 with linespoints pt 7
