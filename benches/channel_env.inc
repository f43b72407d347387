* redfern-vga: the surroundings every channel bench shares (the specification, Benches)
* Inputs through 100 ohm a side from the deck's sources at inp_s / inn_s (0.9 V common mode).
RSP inp_s inp 100
RSN inn_s inn 100
* Outputs loaded with 1 pF each (the next stage's input).
CLP outp 0 1p
CLN outn 0 1p
* VCMREF 1.1 V from a 1 kohm source (the low end of the 1.1 to 1.2 V the architecture allows: headroom of the Z stage and the buffer source at 1.62 V, 125 C).
VREF vref 0 1.1
RVREF vref vcmref 1k
* IREF: the deck's 50 uA source from vdd into iref, with its source's own 1 Mohm.
RREF vdd iref 1Meg
