# Chain waveform at 2 mV

load label_file
set terminal png size 640,400 font ",9"
set output output_file

set multiplot title "Chain at 2 mV peak IF, bits 1010 1110 0010, tt (extracted core)" layout 2,1 margins 0.1, 0.97, 0.14, 0.9 spacing 0, 0.04
set label 1 run_label at screen 0.01, screen 0.02 font ",7" noenhanced
set xrange [-2:102]
set grid
set format x ""
set ylabel "demod (V)"
set key at graph 0.5, graph 0.97 center top horizontal font ",8" opaque box
plot data_file using 1:2 with lines lw 1 lc rgb "#1f77b4" title "demod", \
     data_file using 1:3 with lines lw 1.5 lc rgb "#d62728" title "threshold"

unset label 1
set format x "%g"
set xlabel "time from the end of the lead (us)"
set ylabel "DATA (V)"
set yrange [-0.2:2.0]
set ytics 0, 0.9, 1.8
set key off
plot data_file using 1:4 with lines lw 1 lc rgb "black"
unset multiplot
