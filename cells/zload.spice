* zload: placeholder, not designed yet
.subckt zload ZP ZN OUTP OUTN VCMREF CMC VBP VDD VSS
.ends zload
