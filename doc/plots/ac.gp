# ----------------------------------------------------------------------
# ac.gp  transimpedance against frequency at the five corners
# ----------------------------------------------------------------------

corners = "tt ss_cold ss_hot ff_cold ff_hot"

# data present
# gnuplot only warns about a missing file and plots the rest, so each
# corner is counted first and a short one stops the script before it
# writes the image.
do for [corner in corners] {
    file = sprintf("build/plots/ac_%s.dat", corner)
    STATS_records = 0
    stats file using 2 skip 1 nooutput
    if (STATS_records < 100) {
        print sprintf("error: %s holds no curve", file)
        exit status 1
    }
}

# image
set encoding utf8
set terminal pngcairo size 800,500 font "DejaVu Sans,11" linewidth 1.5 noenhanced
set output "doc/plot_ac.png"

# corner styles, colour by die and temperature, dashes on the fast die
array colours[5] = ["#000000", "#1f4fc1", "#d73027", "#1a9850", "#e08214"]
array dashes[5]  = [1, 1, 1, 2, 2]

# axes
set logscale x
set xrange [1:3000]
set format x "%g"
set yrange [20:90]
set xlabel "Frequency (MHz)"
set ylabel "Differential transimpedance (dBΩ)"
set title "Transimpedance after trim, core extracted"
set grid xtics mxtics ytics
set key bottom left box opaque width 2 title "Corner"

# curves
plot for [i = 1:5] sprintf("build/plots/ac_%s.dat", word(corners, i)) \
     using ($1/1e6):2 skip 1 with lines linecolor rgb colours[i] dashtype dashes[i] \
     title word(corners, i)
