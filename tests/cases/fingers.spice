* three-finger mirror output with one finger flipped, a diode, a longer twin and a capacitor
.subckt pair d1 d2 g vdd
X0 vdd g g vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=8.75 l=1.25
X1 d1 g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=8.75 l=1.25
X2 vdd g d1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=3 pd=8 as=1 ps=4 w=8.75 l=1.25
X3 d1 g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=1.5k ps=6 w=8.75 l=1.25
X4 d1 g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=8.75 l=2.5
X5 d2 g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=4 as=2 ps=6 w=8.75 l=1.25
C0 d1 vdd 1.5e-15
.ends pair
