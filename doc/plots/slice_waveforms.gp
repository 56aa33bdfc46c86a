# gnuplot -e "data='PATH/slice.dat'; out='doc/slice_tt.png'" doc/plots/slice_waveforms.gp
# Column numbers follow the wrdata order of benches/slice.sp.
set terminal png size 900,700 font ",10"
set output out
set multiplot layout 3,1
set xrange [38:62]
set key outside right
set ylabel "V"
set title "Slice bench, extracted slice, tt 27 C: match, one-bit miss, match, 16-bit miss to match"
plot data u ($1*1e9):2 w l t "CLK", '' u ($1*1e9):3 w l t "RST", '' u ($1*1e9):5 w l t "PREDICT", '' u ($1*1e9):4 w l t "SAE"
unset title
plot data u ($1*1e9):13 w l t "line M (7)", '' u ($1*1e9):14 w l t "line W (8)", \
     '' u ($1*1e9):21 w l t "line F (15)", '' u ($1*1e9):22 w l t "replica", \
     '' u ($1*1e9):39 w l dt 2 t "VREF"
set xlabel "time (ns)"
plot data u ($1*1e9):30 w l t "MATCH7", '' u ($1*1e9):31 w l t "MATCH8", '' u ($1*1e9):38 w l t "MATCH15"
unset multiplot
