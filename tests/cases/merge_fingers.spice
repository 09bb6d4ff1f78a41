* Three fingers of one pfet, the middle one drawn with source and drain swapped; a fourth
* finger of the same size on another gate; a MIM unit; two wiring capacitances between the
* same nets in both orders. Written for tests/test_merge_fingers.py.
.subckt cell vdd out in bias vss
X0 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.30 ps=2.10 w=4 l=0.5
X1 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.20 pd=1.50 as=0.50 ps=3.00
+ w=4 l=0.5
X2 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.10 pd=1.00 as=0.40 ps=2.00 w=4 l=0.5
X3 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X4 out vss sky130_fd_pr__cap_mim_m3_1 l=5 w=6
C0 out vss 1.5f
C1 vss out 2.5f
C2 in vss 0.7f
.ends
