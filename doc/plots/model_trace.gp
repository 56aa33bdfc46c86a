# gnuplot -e "dir='RUN/spec/model/tt'; out='doc/model_trace.png'" doc/plots/model_trace.gp
set terminal png size 700,420 font ",10"
set output out
set termoption noenhanced
set title "Line 0, search 2 (one-bit miss after a match), tt"
set xlabel "time from CLK rising (ns)"
set ylabel "line (V)"
set xrange [0:5]
set grid
plot dir.'/transistor_trace.dat' u ($1*1e9):2 w l lw 2 t "transistors", \
     dir.'/model_trace.dat' u ($1*1e9):2 w l dt 2 lw 2 t "model"
