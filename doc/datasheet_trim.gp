set terminal pngcairo size 640,400 font ",9"
set output out
set xlabel "trim code (trim_in and trim_out alike)" noenhanced
set ylabel "gain against count x (0.9 + 0.025 code), %"
set grid
set key bottom right maxrows 4 font ",8"
set xrange [-0.3:7.3]
set yrange [-7.5:1.5]
# the own row's limit at mid-scale code
set arrow from 3.7,0.5 to 4.3,0.5 nohead lw 1.5 lc rgb "#888888"
set arrow from 3.7,-0.5 to 4.3,-0.5 nohead lw 1.5 lc rgb "#888888"
set label "limit" at 4.35,0.6 textcolor rgb "#888888"
plot tt using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb "#1f4e9c" title "in, tt", \
     tt using 1:3 with linespoints lw 1.5 pt 5 ps 0.7 lc rgb "#1f4e9c" dt 2 title "out, tt", \
     ss using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb "#2e8b57" title "in, ss_cold" noenhanced, \
     ss using 1:3 with linespoints lw 1.5 pt 5 ps 0.7 lc rgb "#2e8b57" dt 2 title "out, ss_cold" noenhanced, \
     ff using 1:2 with linespoints lw 1.5 pt 7 ps 0.7 lc rgb "#c0392b" title "in, ff_hot" noenhanced, \
     ff using 1:3 with linespoints lw 1.5 pt 5 ps 0.7 lc rgb "#c0392b" dt 2 title "out, ff_hot" noenhanced, \
     before using 1:2 with linespoints lw 1 pt 6 ps 0.7 lc rgb "#999999" title "in, ss_cold, old legs" noenhanced, \
     before using 1:3 with linespoints lw 1 pt 4 ps 0.7 lc rgb "#999999" dt 2 title "out, ss_cold, old legs" noenhanced
