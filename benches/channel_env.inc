* redfern-vga: the surroundings every channel bench shares (the specification, Benches)
* Inputs through 100 ohm a side from the deck's sources at inp_s / inn_s (0.9 V common mode).
RSP inp_s inp 100
RSN inn_s inn 100
* Outputs loaded with 1 pF each (the next stage's input).
CLP outp 0 1p
CLN outn 0 1p
* VCMREF 1.15 V from a 1 kohm source.
VREF vref 0 1.15
RVREF vref vcmref 1k
* IREF: the deck's 50 uA source from vdd into iref, with its source's own 1 Mohm.
RREF vdd iref 1Meg
