* A netlist cut off before .ends: the merge must refuse it.
.subckt cell a b c
X0 a b c c sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15
