* Two fingers whose shared source perimeter Magic writes with a scale letter, as it does for the
* dummy ring of a large array. Written for tests/test_merge_fingers.py.
.subckt cell vdd out in
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=546.87 ps=4.04876k w=4 l=3.2
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.58 as=0 ps=0 w=4 l=3.2
.ends
