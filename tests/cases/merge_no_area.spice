* A transistor with no drain area: the merge must refuse it rather than sum a zero.
.subckt cell a b c
X0 a b c c sky130_fd_pr__nfet_01v8 pd=1 as=0.1 ps=1 w=1 l=0.15
.ends
