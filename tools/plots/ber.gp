# Bit-error rate against amplitude or SNR

load label_file
set terminal png size 640,400 font ",9"
set output output_file

set title plot_title
set label 1 run_label at screen 0.01, screen 0.02 font ",7" noenhanced
set xlabel axis_title
set ylabel "bit-error rate"
set logscale y
set format y "10^{%L}"
set yrange [1e-5:1]
if (axis_log) {
    set logscale x
}
set grid
set key outside right top vertical font ",8"
set bmargin 5
set arrow 1 from graph 0, first 1e-3 to graph 1, first 1e-3 nohead dt 2 lc rgb "gray50"
set label 2 "triangles: no error, drawn at 1 / bits" at screen 0.99, screen 0.02 right font ",7"

# corners by colour, the fade dashed and open; a point without errors is drawn at one error in its bits
corners = "tt ss\\_cold ff\\_hot"
colours = "#1f77b4 #d62728 #2ca02c"
dash(block) = block % 2 + 1
mark(block) = block % 2 ? 4 : 7
plot for [block = 0:5] data_file index block using 1:2 with linespoints \
        lc rgb word(colours, block / 2 + 1) dt dash(block) pt mark(block) ps 1.0 \
        title sprintf("%s%s", word(corners, block / 2 + 1), (block % 2 ? " faded" : "")), \
     for [block = 0:5] bounds_file index block using 1:2 with points \
        lc rgb word(colours, block / 2 + 1) pt 11 ps 0.8 notitle
