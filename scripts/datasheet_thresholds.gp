# Threshold against trim code, one line a corner
set terminal pngcairo size 560,340 font ",9"
set output output
set termoption noenhanced
set key top right
set grid
set xlabel "trim code"
set ylabel "threshold in the slot train (e)"
set xrange [-0.3:7.3]
set xtics 1
plot for [i=2:columns] input using 1:i with linespoints pointtype 7 pointsize 0.6 title columnhead(i)
