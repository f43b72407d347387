* outbuf: output buffer of the redfern-vga channel, a PMOS source follower (R8)
*
* Ports: IN   the conveyor's Z node (0.45 V at ss/-40 C up to 1.0 V at ff/125 C, +/-0.125 V)
*        OUT  the channel output, IN + VSG, held near VCMREF = 1.15 V by the common-mode loop;
*             load 1 pF plus the sense divider of zload (>= 200 kohm)
*        VBP VCP  gates of the PMOS unit source (from bias), VDD VSS supplies
*
* Design:
* - One follower, pfet_01v8_lvt, with its body at its source (OUT) in its own n-well: no body
*   effect, so its gain is gm/(gm + gds + G_source + G_load) with no gmb term.
* - 0.5 mA from 10 PMOS units (bottom W20 L1 gate VBP, cascode W20 L0.5 gate VCP), each unit its
*   own pair of instances, from VDD into OUT.
* - The follower's length is set by the stack at ss/-40 C/1.62 V, not by its gain: the Z node it
*   is driven from must stay >= 0.45 V there (the conveyor's cascoded sink and -0.125 V of signal),
*   so VSG <= 0.70 V at 0.5 mA and OUT = 1.15 V. L = 0.5 um with W = 640 um gives VSG = 0.69 V at
*   ss. L = 1 um would halve gds (gain 0.98 against 0.96) but needs VSG = 0.80 V at ss; L = 2 um
*   meets the 0.985 plan but needs 0.90 V. The lvt device at L = 0.5 um has gm/gds of only about
*   27 (DIBL), which caps the gain near 0.96: see the datasheet and the design notes.
* - W = 640 um puts the follower in moderate inversion (gm about 6 mS at tt, 7 mS at ss, pole
*   with 1 pF near 1 GHz) while its gate-drain overlap on IN stays near 0.15 pF.
* - Headroom of the source at ss/1.62 V: VDD - (1.15 V + 0.125 V) = 0.345 V, against the unit's
*   Vdsat (bottom 0.23 V + cascode 0.18 V) + 50 mV = 0.46 V: the cascoded unit does not fit at
*   the top of the swing at ss (its current falls 3% and its output conductance rises tenfold).

.subckt outbuf IN OUT VBP VCP VDD VSS

* ---- follower: 8 fingers of W = 80 um, L = 0.5 um (640 um total, see header); body at OUT ----
XMF1 VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF2 VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF3 VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF4 VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF5 VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF6 VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF7 VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMF8 VSS IN OUT OUT sky130_fd_pr__pfet_01v8_lvt W=80 L=0.5 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* ---- source: 10 PMOS units of 50 uA (0.5 mA, the follower's bias); bottom W20 L1 on VBP, ----
* ---- cascode W20 L0.5 on VCP, the bias cell's own unit, so each copies the 50 uA reference ----
XPB1  ps1  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC1  OUT  VCP ps1 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB2  ps2  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC2  OUT  VCP ps2 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB3  ps3  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC3  OUT  VCP ps3 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB4  ps4  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC4  OUT  VCP ps4 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB5  ps5  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC5  OUT  VCP ps5 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB6  ps6  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC6  OUT  VCP ps6 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB7  ps7  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC7  OUT  VCP ps7 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB8  ps8  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC8  OUT  VCP ps8 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB9  ps9  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC9  OUT  VCP ps9 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPB10 ps10 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPC10 OUT  VCP ps10 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends outbuf
