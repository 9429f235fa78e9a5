# One-shot pulse width against temperature

load label_file
set terminal png size 640,400 font ",9"
set output output_file

set title "One-shot pulse width, untrimmed (TRIM = 011), extracted core"
set label 1 run_label at screen 0.01, screen 0.02 font ",7" noenhanced
set xlabel "temperature (C)"
set ylabel "pulse width (ns)"
set xrange [-45:90]
set grid
set key outside right top vertical font ",8"
set bmargin 5

# corners by colour, supplies by point
corners = "tt ss\\_cold ff\\_hot"
supplies = "1.62 1.80 1.98"
colours = "#1f77b4 #d62728 #2ca02c"
plot for [block = 0:8] data_file index block using 1:2 with linespoints \
    lc rgb word(colours, block / 3 + 1) pt (block % 3) * 2 + 5 ps 0.7 \
    title sprintf("%s %s V", word(corners, block / 3 + 1), word(supplies, block % 3 + 1))
