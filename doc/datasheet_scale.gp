set terminal pngcairo size 640,400 font ",9"
set output out
set xlabel "time after the pulse is sampled, scale units (10 sample periods)"
set ylabel "y - twin, nA"
set grid
set key bottom center
# blocks in pairs: 10 kHz then 2 kHz, one pair a temperature
colors = "#1f4e9c #c0392b #6a8fcf #e08070"
points = "7 6 5 4"
plot for [i=1:count] data index (i-1) using 1:2 with linespoints lw 1.5 pt int(word(points, i)) \
     ps 0.6 lc rgb word(colors, i) title value(sprintf("title%d", i)) noenhanced
