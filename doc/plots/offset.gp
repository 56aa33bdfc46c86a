# gnuplot -e "data='OUTDIR/offsets.dat'; out='doc/offset_tt.png'" doc/plots/offset.gp
set terminal png size 600,400 font ",10"
set output out
set termoption noenhanced
set title "Sense amplifier offset, 30 fixed-seed samples, tt (extracted slice)"
set xlabel "input-referred offset (mV)"
set ylabel "samples"
set style fill solid 0.6
set boxwidth 2.5
bin(x) = 2.5 * floor(x / 2.5) + 1.25
set yrange [0:*]
plot data u (bin($1)):(1) smooth frequency w boxes notitle
