# Time over threshold against charge: the model at each corner, transistor points on top.
# gnuplot -e "dir='build/tot/spec/tot'; out='doc/tot.png'" scripts/tot_plot.gp

if (!exists("dir")) dir = "build/tot/spec/tot"
if (!exists("out")) out = "doc/tot.png"

set terminal pngcairo size 640,400 font ",10" noenhanced
set output out
set xlabel "charge (e)"
set ylabel "time over threshold (ns)"
set logscale x
set xtics ("2000" 2000, "5000" 5000, "10000" 10000, "20000" 20000, "40000" 40000)
set xrange [1800:44000]
set yrange [0:*]
set grid
set key left top

# tot.dat: charge, model ToT, transistor ToT or -1 where the transistors were not run
pixel(x) = x >= 0 ? x : NaN

corners = "tt ss_cold ff_hot"
plot for [i=1:3] dir."/".word(corners, i)."/tot.dat" using 1:2 with lines lw 2 lc i \
         title word(corners, i)." model", \
     for [i=1:3] dir."/".word(corners, i)."/tot.dat" using 1:(pixel($3)) with points pt 7 ps 1.2 lc i \
         title word(corners, i)." transistors"
