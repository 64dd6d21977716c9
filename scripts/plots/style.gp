set terminal png noenhanced size 640,400 font "DejaVu Sans,9"
set encoding utf8
set grid lc rgb "#dddddd"
set border lc rgb "#444444"
set key top right box opaque
set linetype 1 lc rgb "#1f5fa8" pt 7 ps 0.6
set linetype 2 lc rgb "#c0392b" pt 5 ps 0.6
set linetype 3 lc rgb "#2e8b57" pt 9 ps 0.7
set linetype 4 lc rgb "#7f7f7f" pt 6 ps 0.7
