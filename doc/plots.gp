# Datasheet plots: gnuplot -e "data='DIR'; out='DIR'" doc/plots.gp
# DIR holds the files that scripts/plot_data.tcl writes from a sign-off run.

if (!exists("data")) data = "build/plots"
if (!exists("out")) out = "doc"
set terminal pngcairo size 640,400 font "DejaVu Sans,10" noenhanced
set grid
set key top right

corners = "tt ss_cold ff_hot sf_hot fs_cold"
corner(i) = word(corners, i)

# VREF wake at the 5/12 tap, transistors against the model
set output out."/wake.png"
set title "VREF after PD falls, WAKE = 0, 5/12 tap: ladder and array against the model"
set xlabel "time after PD falls (ns)"
set ylabel "VREF (V)"
set xrange [0:60]
set yrange [0:0.6]
plot for [i in "1 2"] data."/wake_".corner(i+0).".dat" using 1:2 with lines lw 2 \
         title corner(i+0)." transistors", \
     for [i in "1 2"] data."/wake_model_".corner(i+0).".dat" using ($1-10):2 with lines dt 2 lw 2 \
         title corner(i+0)." model"

# Offset sigma over corners and taps
set output out."/offset.png"
set title "Offset sigma over 8 columns, 10 mismatch samples, extracted array"
set key bottom right
set xlabel "REFSEL (VREF = 1/12, 2/12, 3/12, 5/12 of VDD)"
set ylabel "sigma (mV)"
set xrange [-0.3:3.3]
set yrange [0:14]
set xtics 1
plot 12 with lines lw 2 lc "black" title "limit", \
     for [i=1:5] data."/offset_sigma.dat" using 1:(column(i+1)) with linespoints lw 2 pt 7 title corner(i)

# Sense time against bitline difference
set output out."/sense.png"
set title "Latch sense time against bitline difference, extracted array"
set key top right
set xlabel "|BL - VREF - offset| (mV)"
set ylabel "SAE to the falling output at 10% VDD (ns)"
set logscale x
set xrange [5:200]
set yrange [0:1.6]
set xtics (5, 10, 20, 50, 100, 200)
fit_t0(i) = real(system(sprintf("awk '$1==%d {print $3}' %s/sense_fits.dat", i, data)))
fit_tau(i) = real(system(sprintf("awk '$1==%d {print $4}' %s/sense_fits.dat", i, data)))
fit_vdd(i) = real(system(sprintf("awk '$1==%d {print $2}' %s/sense_fits.dat", i, data)))
plot for [i=1:5] data."/sense_".corner(i).".dat" using (abs($1)):2 with points pt 7 lc i title corner(i), \
     for [i=1:5] fit_t0(i-1) + fit_tau(i-1)*log(fit_vdd(i-1)/(x*1e-3)) with lines lc i notitle
unset logscale x

# One read at tt
set output out."/read.png"
set title "The second of eight back-to-back reads at tt, 5/12 tap, columns 0 and 1 (extracted array)"
set xlabel "time (ns)"
set ylabel "V"
set xrange [20:31]
set xtics auto
set yrange [-0.1:1.3]
set key outside right
set size 1,1
plot data."/read_tt.dat" using 1:2 with lines lc "gray" title "CLK", \
     "" using 1:3 with lines lw 2 title "SAE", \
     "" using 1:5 with lines title "OUT0", \
     "" using 1:6 with lines title "OUTB0", \
     "" using 1:7 with lines lw 2 title "DOUT0", \
     "" using 1:10 with lines lw 2 title "DOUT1", \
     "" using 1:4 with lines lw 2 lc "black" title "VREF"
