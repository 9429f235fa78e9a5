# Filter response

load label_file
set terminal png size 640,400 font ",9"
set output output_file

set title "Filter response (lpf AC from 200 ohm, slicer load), schematic"
set label 1 run_label at screen 0.01, screen 0.02 font ",7" noenhanced
set xlabel "frequency (Hz)"
set ylabel "gain (dB)"
set logscale x
set format x "%.0s%c"
set xrange [1e3:1e8]
set yrange [-80:5]
set grid
set key left bottom
set bmargin 5

set arrow 1 from 1e3, -3 to 1e8, -3 nohead dt 2 lc rgb "gray50"
colours = "#1f77b4 #d62728 #2ca02c"
plot for [block = 0:2] data_file index block using 1:2 with lines lw 1.5 \
    lc rgb word(colours, block + 1) title value(sprintf("corner_title_%d", block))
