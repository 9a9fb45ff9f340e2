# Untrimmed and trimmed threshold of each mismatch sample
set terminal pngcairo size 560,340 font ",9"
set output output
set termoption noenhanced
set key top right
set grid
set xlabel "mismatch sample"
set ylabel "threshold (e)"
stats input using 1 skip 1 nooutput
set xrange [STATS_min - 0.5:STATS_max + 0.5]
step = STATS_max <= 10 ? 1 : 5
set xtics step
set offsets 0, 0, 20, 20
plot input using 1:2 with points pointtype 6 pointsize 0.8 title columnhead(2), \
     '' using 1:3 with points pointtype 7 pointsize 0.7 title columnhead(3)
