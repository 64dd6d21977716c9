load "scripts/plots/style.gp"
set terminal png noenhanced size 600,440 font "DejaVu Sans,9"
set output output
set multiplot layout 2,1 title heading
set xrange [-40:240]
set ylabel "bp (mV across 1 kOhm)"
set key off
set arrow 1 from ramp_ns, graph 0 to ramp_ns, graph 1 nohead lc rgb "#c0392b" dt 2
set label 1 sprintf("within 1 dB from %.0f ns", ramp_ns) at ramp_ns, graph 0.9 left offset 0.5,0 front
set title "from a supply ramp with pd high"
plot ramp skip 1 using (($1 - ramp_release)*1e9):($2*1e3) with lines lt 1
set arrow 1 from settled_ns, graph 0 to settled_ns, graph 1 nohead lc rgb "#c0392b" dt 2
set label 1 sprintf("within 1 dB from %.0f ns", settled_ns) at settled_ns, graph 0.9 left offset 0.5,0 front
set title "from the settled power-down state"
set xlabel "Time after pd falls (ns)"
plot settled skip 1 using (($1 - settled_release)*1e9):($2*1e3) with lines lt 1
unset multiplot
