* ccii: placeholder, not designed yet
.subckt ccii Y X XS Z CMC VBN VCN VBP VCP VDD VSS
.ends ccii
