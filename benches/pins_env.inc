* redfern-vga: the pins of the channel benches: the gain pins from sources at g0_s..g2_s through
* 100 ohm each, and PD held low (powered up) through 100 ohm. The power-down benches (pd, wake)
* drive PD themselves and wire the channel in their own decks.
RG0 g0_s g0 100
RG1 g1_s g1 100
RG2 g2_s g2 100
RPD 0 pd 100
Xdut inp inn outp outn g0 g1 g2 pd iref vcmref vdd 0 vga_channel
