# Time over threshold against charge, one line a column of the sweep's table
set terminal pngcairo size 560,340 font ",9"
set output output
set termoption noenhanced
set key top left
set grid
set xlabel xtitle
set ylabel "time over threshold"
plot for [i=2:columns] input using 1:i with linespoints pointtype 7 pointsize 0.6 title columnhead(i)
