# Track transfer, line to hold node, at each corner's own temperature: make plots
# Reads the ac bench's transfer.txt of the last sign-off run (extracted cells); writes doc/plots/transfer.png.
set terminal pngcairo size 640,420 font "sans,10" noenhanced
set output "doc/plots/transfer.png"
set title "Track transfer, line to hold node, normalised at 10 MHz (extracted cells, signoff run)"
set xlabel "frequency"
set format x "%.0s %cHz"
set ylabel "transfer (dB)"
set logscale x
set xrange [1e8:1e10]
set yrange [-8:2]
set key bottom left
set grid
set arrow from 1e8,-3 to 1e10,-3 nohead dt 2
set arrow from 1.2e9,-8 to 1.2e9,2 nohead dt 3
run = "build/signoff/pam4_th/spec/ac/"
plot run."tt/transfer.txt" using 1:2 with lines lw 2 title "tt, 1.8 V, 27 C", \
     run."ss_cold/transfer.txt" using 1:2 with lines lw 2 title "ss, 1.62 V, -40 C", \
     run."ss_hot/transfer.txt" using 1:2 with lines lw 2 title "ss, 1.62 V, 125 C", \
     run."ff_hot/transfer.txt" using 1:2 with lines lw 2 title "ff, 1.98 V, 125 C"
