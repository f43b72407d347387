* A netlist in the form of a run's cells.spice (signoff's copy of the leaf cells), cut down to
* the devices tests/test_measure.py needs to place noise devices in their groups. Written for
* the tests; not a circuit.
.subckt ccii Y X XS Z CMC VBN VCN VBP VCP VDD VSS
X1 tail XS m1 VSS sky130_fd_pr__nfet_01v8_lvt ad=21.75 pd=152.9 as=17.4 ps=122.32 w=120 l=0.5 nf=8
X27 m2 Y tail VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5
X8 n4 d1 VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.18
X12 VDD d2 n5 VDD sky130_fd_pr__pfet_01v8 w=300 l=0.18
X37 n5 pcb X VDD sky130_fd_pr__pfet_01v8_lvt w=280
+ l=0.35 nf=20
X2 X VCN net_15_87 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5
X213 net_15_87 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=1
X52 ncb ncb nq VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5
X53 nq tail VSS sky130_fd_pr__res_high_po_1p41 l=3.14
C1 X VSS 1f
.ends ccii
.subckt rx_array XP XN XSP XSN S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 VDD VSS
X10 a7 r7_1 VSS sky130_fd_pr__res_high_po_5p73 l=16.35
X11 r7_1 net_395 VSS sky130_fd_pr__res_high_po_5p73 l=16.35
X12 net_395 b7 VSS sky130_fd_pr__res_high_po_5p73 l=16.35
X13 a6 b6 VSS sky130_fd_pr__res_high_po_5p73 l=16.35
X8 XSP S7 a7 pwp7 sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2
.ends rx_array
