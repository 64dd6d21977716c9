load "scripts/plots/style.gp"
set output output
set title heading
set logscale x
set xrange [1e6:2e9]
set format x "%.0s %cHz"
set xlabel "Frequency"
set ylabel "bp over vsense (dB)"
set yrange [-40:*]
plot file1 skip 1 using 1:(20*log10($2)) with lines lt 1 title label1, \
     file2 skip 1 using 1:(20*log10($2)) with lines lt 2 title label2, \
     file3 skip 1 using 1:(20*log10($2)) with lines lt 3 title label3
