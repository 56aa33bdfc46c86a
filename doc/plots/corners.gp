# gnuplot -e "data='OUTDIR/corners.dat'; out='doc/corners.png'" doc/plots/corners.gp
set terminal png size 900,420 font ",10"
set output out
set termoption noenhanced
set multiplot layout 1,2
set xrange [-0.5:4.5]
set xtics ("tt" 0, "ss_cold" 1, "ff_hot" 2, "sf_hot" 3, "fs_hot" 4)
set grid ytics
set key bottom right box opaque
set title "One-bit-miss delay from CLK falling (extracted slice)"
set ylabel "ns"
set yrange [0:2.2]
plot data u 1:3 w lp pt 7 t "0 C", '' u 1:4 w lp pt 5 t "100 C", 2.0 w l dt 2 lc rgb "red" t "limit", 1.5 w l dt 3 lc rgb "gray" t "stretch"
set title "Match minus one-bit miss at SAE, and miss peak (extracted slice)"
set ylabel "mV"
set yrange [0:2200]
plot data u 1:5 w lp pt 7 t "sense margin", '' u 1:($6*1000) w lp pt 5 t "miss peak", 200 w l dt 2 lc rgb "red" t "margin limit", 900 w l dt 3 lc rgb "orange" t "peak limit"
unset multiplot
