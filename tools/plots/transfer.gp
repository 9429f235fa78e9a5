# Discriminator transfer

load label_file
set terminal png size 640,400 font ",9"
set output output_file

set title "Mean demod against IF frequency at 10 mV, tt: transistors (extracted core) and model"
set label 1 run_label at screen 0.01, screen 0.02 font ",7" noenhanced
set xlabel "IF frequency (MHz)"
set ylabel "mean demod (V)"
set grid
set key right top
set bmargin 5

plot data_file using ($1 / 1e6):2 with points pt 7 ps 1.0 lc rgb "#d62728" title "transistors", \
     data_file using ($1 / 1e6):3 with lines lw 1.5 lc rgb "#1f77b4" title "model"
