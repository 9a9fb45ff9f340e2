# Noise charge at each corner
set terminal pngcairo size 460,300 font ",9"
set output output
set termoption noenhanced
set style fill solid 0.5 border -1
set boxwidth 0.6
set grid ytics
set key off
set ylabel "ENC (e rms)"
set yrange [0:*]
set xrange [-0.6:*]
plot input using 0:2:xtic(1) with boxes, \
     '' using 0:2:(sprintf("%.1f", $2)) with labels offset 0,0.8
