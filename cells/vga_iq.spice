* vga_iq: the I/Q pair of redfern-vga, two vga_channel instances (wiring only; not a leaf cell)
*
* Ports: INPI INNI  I channel's differential input, 0.9 V common mode
*        INPQ INNQ  Q channel's differential input, 0.9 V common mode
*        OUTPI OUTNI, OUTPQ OUTNQ  the two channels' buffered differential outputs, common mode
*                   held at VCMREF
*        G0 G1 G2   static gain pins, shared: code k = 4*G2 + 2*G1 + G0, gain 3k dB on both
*        PD         power-down, shared, 1 = down
*        IREFI      50 uA reference current in (from VDD) for the I channel
*        IREFQ      50 uA reference current in (from VDD) for the Q channel
*        VCMREF     output common-mode reference, shared
*        VDD VSS
*
* What it is: the baseband amplifier of both arms of the low-IF receiver. The image rejection that
* follows the mixers rests on I and Q having the same gain and phase at the IF, so the pair is two
* copies of one channel, the same cells and the same netlist, and nothing is trimmed between them.
*
* Why the pair shares what it shares:
* - G0..G2: both arms must always be at the same code; one set of pins cannot set them apart.
*   Each channel has its own decoder, so a code's legs are chosen by each channel's own switches,
*   and only the pins' wires are common.
* - PD: the arms go up and down together; one pin cannot leave one arm down.
* - VCMREF: the next stage reads both arms at one common mode, so both hold their outputs to one
*   reference. Each channel's replica divider (zload) draws 5.75 uA from it, 11.5 uA for the pair:
*   11.5 mV across a 1 kohm reference source, the same level at both arms.
* - IREF is not shared: each channel's bias cell takes its own 50 uA (its gm loop and the copies of
*   IREF that set its sinks and buffers), so that a reference source or its wire cannot split
*   between the arms by the mismatch of their input mirrors; each arm's current is then set by
*   its own source, as on the single channel.
*
* The wires between the two channels and the shared pins are not estimated here: each channel
* carries its own estimated wire loads (vga_channel), and the pair is to be drawn as two translated
* copies, the same way round, so that a linear gradient cancels between I and Q (review R24).

.subckt vga_iq INPI INNI INPQ INNQ OUTPI OUTNI OUTPQ OUTNQ G0 G1 G2 PD IREFI IREFQ VCMREF VDD VSS
XI INPI INNI OUTPI OUTNI G0 G1 G2 PD IREFI VCMREF VDD VSS vga_channel
XQ INPQ INNQ OUTPQ OUTNQ G0 G1 G2 PD IREFQ VCMREF VDD VSS vga_channel
.ends vga_iq
