# tuning curve: the model's frequency and amplitude against IB1, with the transistors' points
set terminal pngcairo size 640,420 font "sans,10"
set output out
set datafile separator ","
set xlabel "IB1 (uA)"
set ylabel "frequency (MHz)"
set y2label "amplitude (uA peak)"
set y2range [0:15]
set ytics nomirror
set y2tics
set grid
set key top left
plot model skip 1 using 1:2 with lines lw 2 title "frequency, model", \
     data skip 1 using 1:2 with points pt 7 title "frequency, transistors", \
     model skip 1 using 1:3 axes x1y2 with lines dt 2 title "amplitude, model", \
     data skip 1 using 1:5 axes x1y2 with points pt 6 title "amplitude, transistors"
