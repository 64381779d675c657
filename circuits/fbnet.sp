* Gavot feedback network
.subckt gavot_fbnet out inm vmid g8_b vss

* feedback resistor, 10 kOhm
* one width for R2, R1a and R1b, so the gain tracks the ratio only
xr2 out inm vss sky130_fd_pr__res_high_po w=1.41 l=42.21

* gain-2 leg, 10 kOhm
xr1a inm vmid vss sky130_fd_pr__res_high_po w=1.41 l=42.21

* gain-8 leg, 1.67 kOhm with the switch
* 1.62 kOhm drawn, the switch's 50 Ohm makes up the rest
xr1b inm sw vss sky130_fd_pr__res_high_po w=1.41 l=5.83
* switch on the vmid side, n-well at vmid, so it sees Vsg = vmid when g8_b is low
xsw sw g8_b vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 nf=20 as=32 ad=32 ps=230 pd=230

* wire loads
cw_sw sw vss 20f
.ends gavot_fbnet
