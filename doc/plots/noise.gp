# ----------------------------------------------------------------------
# noise.gp  input-referred noise density at the five corners
# ----------------------------------------------------------------------

corners = "tt ss_cold ss_hot ff_cold ff_hot"

# data present
# gnuplot only warns about a missing file and plots the rest, so each
# corner is counted first and a short one stops the script before it
# writes the image.
do for [corner in corners] {
    file = sprintf("build/plots/noise_%s.dat", corner)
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
set output "doc/plot_noise.png"

# corner styles, colour by die and temperature, dashes on the fast die
array colours[5] = ["#000000", "#1f4fc1", "#d73027", "#1a9850", "#e08214"]
array dashes[5]  = [1, 1, 1, 2, 2]

# axes
set logscale xy
set xrange [0.01:10000]
set yrange [1:2000]
set format x "%g"
set format y "%g"
set xlabel "Frequency (MHz)"
set ylabel "Input noise current density (pA/√Hz)"
set title "Input-referred noise after trim, core extracted"
set grid xtics mxtics ytics mytics
set key top left box opaque width 2 title "Corner"

# curves
plot for [i = 1:5] sprintf("build/plots/noise_%s.dat", word(corners, i)) \
     using ($1/1e6):2 skip 1 with lines linecolor rgb colours[i] dashtype dashes[i] \
     title word(corners, i)
