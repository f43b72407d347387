* redfern-vga: the gain pins of the channel benches: sources at g0_s..g2_s through 100 ohm each
RG0 g0_s g0 100
RG1 g1_s g1 100
RG2 g2_s g2 100
Xdut inp inn outp outn g0 g1 g2 iref vcmref vdd 0 vga_channel
