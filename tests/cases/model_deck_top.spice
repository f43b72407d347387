* a top-level wiring cell that the netlist does not define: make_deck keeps its include
.subckt topx a b
Xc a b cellx
.ends topx
