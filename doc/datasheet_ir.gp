set terminal pngcairo size 640,520 font ",9"
set output out
set multiplot layout 2,1
colors = "#1f4e9c #2e8b57 #c0392b"

set lmargin 10
set grid
set key top right
set ylabel "y[k] / u"
set format x ""
set size 1,0.62
set origin 0,0.38
set bmargin 0.5
plot data using 1:2 with lines lw 2 lc rgb "#888888" title "C (I+A)^{k-1} B", \
     for [i=1:count] data using 1:(column(i+2)) with linespoints pt 7 ps 0.45 \
         lc rgb word(colors, i) title value(sprintf("title%d", i)) noenhanced

set key off
set format x "%g"
set xlabel "sample k"
set ylabel "y[k] / u - h[k]"
set size 1,0.38
set origin 0,0
set tmargin 0.5
set bmargin 3.5
plot for [i=1:count] data using 1:(column(i+2) - $2) with linespoints pt 7 ps 0.45 \
     lc rgb word(colors, i)
unset multiplot
