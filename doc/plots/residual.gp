# Residual offset after calibration over the mismatch samples of offset_mc at tt: make plots
# Reads build/signoff/pam4_th/offset_mc.dat, which the plots target collects from the last sign-off
# run's command logs (sample, transistor residual, model residual, before calibration, all mV).
set terminal pngcairo size 640,420 font "sans,10" noenhanced
set output "doc/plots/residual.png"
set title "Offset after calibration, 30 mismatch samples at tt (extracted cells, signoff run)"
set xlabel "mismatch sample"
set ylabel "|held output offset| (mV)"
set logscale y
set yrange [0.01:100]
set key top left
set grid
set arrow from 0,4 to 31,4 nohead dt 2
set label "limit 4 mV" at 1,5
plot "build/signoff/pam4_th/offset_mc.dat" using 1:4 with points pt 6 ps 1.0 title "before calibration (model)", \
     "" using 1:2 with points pt 7 ps 0.9 title "after, transistors", \
     "" using 1:3 with points pt 2 ps 1.0 title "after, model with th_cal"
