set terminal pngcairo size 640,400 font ",10"
set output out
set xlabel "sample k"
set ylabel "y[k] / u"
set grid
set key top right
set datafile missing "?"
plot data using 1:2 with lines lw 2 lc rgb "#888888" title "C (I+A)^{k-1} B", \
     data using 1:3 with linespoints pt 7 ps 0.5 lc rgb "#c0392b" title "model, tt", \
     data using 1:4 with points pt 6 ps 1.2 lc rgb "#1f4e9c" title "transistors, tt (k = 1 to 15)"
