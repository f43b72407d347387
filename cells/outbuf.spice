* outbuf: placeholder, not designed yet
.subckt outbuf IN OUT VBP VCP VDD VSS
.ends outbuf
