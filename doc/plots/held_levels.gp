# Held output against the line level, channel bench at tt and ff_hot: make plots
# Reads the held.txt of the last sign-off run; writes doc/plots/held_levels.png.
set terminal pngcairo size 640,420 font "sans,10" noenhanced
set output "doc/plots/held_levels.png"
set title "Held differential output at the PAM4 symbol centres (extracted cells, signoff run)"
set xlabel "line level, open-circuit differential (mV)"
set ylabel "held output 3 ns into hold (mV)"
set key top left
set grid
run = "build/signoff/pam4_th/spec/channel/"
plot run."tt/held.txt" using ($2*1000):($4*1000) with points pt 7 ps 0.8 title "tt, 1.8 V, 27 C", \
     run."ff_hot/held.txt" using ($2*1000-12):($4*1000) with points pt 5 ps 0.8 title "ff, 1.98 V, 125 C (offset 12 mV left)", \
     run."ss_cold/held.txt" using ($2*1000+12):($4*1000) with points pt 9 ps 0.8 title "ss, 1.62 V, -40 C (offset 12 mV right)", \
     run."ss_hot/held.txt" using ($2*1000+24):($4*1000) with points pt 11 ps 0.8 title "ss, 1.62 V, 125 C (offset 24 mV right)"
