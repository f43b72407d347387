redfern-vga pd: the channel powered down, its current and the levels it holds (rows pd_current, pd_outputs)
* PD high through 100 ohm from an operating point; the channel's VDD pin on its own 0 V source
* (VIDD) and VCMREF's current read in its source (VREF of channel_env.inc), so the figure is the
* current the channel draws in power-down from VDD and from VCMREF together. The IREF source
* (50 uA and its own 1 Mohm, both on the bench's vdd, not on VIDD) stays on and is not counted:
* inside the bias cell its current is shunted to VSS. Code 7 on the pins (the decoder static,
* one leg's gates on). A transient from the operating point gives the current (as the power
* bench), averaged over its second half; the node levels are read at its end.
.include cells/vga_channel.spice
.include benches/channel_env.inc
VDD vdd 0 {vdd}
VIDD vdd vddc 0
IREF vdd iref 50u
VINP inp_s 0 dc 0.9
VINN inn_s 0 dc 0.9
RG0 vdd g0 100
RG1 vdd g1 100
RG2 vdd g2 100
RPD vdd pd 100
Xdut inp inn outp outn g0 g1 g2 pd iref vcmref vddc 0 vga_channel

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 1u
let ivdd = i(vidd)
let iref_pin = -i(vref)
wrdata pd.txt ivdd iref_pin
let vout = v(outp)
let voutn = v(outn)
let vbn = v(xdut.xcore.vbn)
let vcn = v(xdut.xcore.vcn)
let vbg = v(xdut.xcore.vbg)
let vcmc = v(xdut.cmc)
let vzp = v(xdut.xcore.zp)
let vzn = v(xdut.xcore.zn)
let vxp = v(xdut.xcore.xp)
let vxn = v(xdut.xcore.xn)
let viref = v(iref)
wrdata pd_nodes.txt vout voutn vbn vcn vbg vcmc vzp vzn vxp vxn viref
.endc
.end
