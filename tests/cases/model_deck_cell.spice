* a leaf cell that the run's netlist also defines: make_deck drops its include
.subckt cellx a b
R1 a b 1k
.ends cellx
