load "scripts/plots/style.gp"
set output output
set title heading
set xlabel "Frequency (MHz)"
set ylabel "bp, dB against the fundamental"
set xrange [0:nyquist]
set yrange [floor:10]
set key off
plot spectrum using 1:(floor):(0):($2 - floor) with vectors nohead lt 1, \
     spectrum using 1:2:3 with labels offset 0,0.8 font ",8"
