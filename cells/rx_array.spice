* rx_array: placeholder, not designed yet
.subckt rx_array XP XN XSP XSN S0 S1 S2 S3 S4 S5 S6 S7 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 VDD VSS
.ends rx_array
