load "scripts/plots/style.gp"
set output output
set title heading
set key top center
set xrange [-0.5:15.5]
set xtics 0, 1, 15
set xlabel "Code"
set ylabel "f0 (MHz)"
set y2label "Q"
set logscale y2
set y2tics
set ytics nomirror
set yrange [0:*]
if (model eq "") {
    plot transistors using 1:2 with linespoints lt 1 title "f0, transistors", \
         transistors using 1:3 axes x1y2 with linespoints lt 2 title "Q, transistors"
} else {
    plot transistors using 1:2 with linespoints lt 1 title "f0, transistors", \
         transistors using 1:3 axes x1y2 with linespoints lt 2 title "Q, transistors", \
         model using 1:2 with points lt 3 title "f0, model", \
         model using 1:3 axes x1y2 with points lt 4 title "Q, model"
}
