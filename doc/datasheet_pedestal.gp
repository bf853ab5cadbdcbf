set terminal pngcairo size 640,400 font ",9"
set output out
set xlabel "held level before S1 opens, cell bias"
set ylabel "change when S1 opens, % of cell bias"
set grid
set key bottom right
set xrange [-0.7:0.7]
set yrange [-1.2:1.2]
colors = "#1f4e9c #2e8b57 #c0392b"
# the specification's limit, either sign
set arrow from -0.7,1 to 0.7,1 nohead dt 2 lc rgb "#888888"
set arrow from -0.7,-1 to 0.7,-1 nohead dt 2 lc rgb "#888888"
set label "limit" at -0.65,0.92 textcolor rgb "#888888"
plot for [i=1:count] data index (i-1) using 1:2 with linespoints lw 1.5 pt 7 ps 0.8 \
     lc rgb word(colors, i) title value(sprintf("title%d", i)) noenhanced
