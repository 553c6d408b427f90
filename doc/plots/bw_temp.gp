# ----------------------------------------------------------------------
# bw_temp.gp  bandwidth against temperature by slope code
# ----------------------------------------------------------------------

file = "build/plots/bw_temp_tt.dat"

# data present
# gnuplot only warns about a missing file or column, so the table is
# counted first and a short one stops the script before it writes the
# image.
STATS_records = 0
stats file using 9 skip 1 nooutput
if (STATS_records < 12) {
    print sprintf("error: %s holds no table of eight codes", file)
    exit status 1
}

# image
set encoding utf8
set terminal pngcairo size 800,500 font "DejaVu Sans,11" linewidth 1.5 noenhanced
set output "doc/plot_bw_temp.png"

# code colours, cold to warm with the code
array colours[8] = ["#4b0082", "#1f4fc1", "#1f9bd1", "#1a9850", \
                    "#6b6b00", "#e08214", "#d73027", "#8b0000"]

# axes
set xrange [-40:125]
set xtics 20
set xlabel "Temperature (°C)"
set ylabel "-3 dB bandwidth (MHz)"
set title "Bandwidth at tt, magnitude code as trimmed"
set grid
set key outside right top box width 2 title "Slope code"

# curves
plot for [code = 0:7] file using 1:(column(code + 2)) skip 1 \
     with linespoints pointtype 7 pointsize 0.6 linecolor rgb colours[code + 1] \
     title sprintf("%d", code)
