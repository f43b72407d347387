* bias: wide-swing cascode bias for the unit sink and the unit source (redfern-vga)
*
* Ports: IREF VBN VCN VBP VCP VDD VSS. IREF = 50 uA (the unit current) enters IREF from VDD.
* Outputs: VBN and VCN for the NMOS unit (nfet_01v8 W=16 L=1 under W=16 L=0.5),
*          VBP and VCP for the PMOS unit (pfet_01v8_lvt W=20 L=1 under W=20 L=0.5).
*
* Each side is one branch, a unit stack in its own reference with a level-shift resistor
* between the cascode gate and the bottom gate (the drain of the cascode):
*   NMOS:  VCN = VBN + IREF*RN.  The bottom device then sits at
*          VDS = VCN - VGS(cascode) = IREF*RN + VGS(bottom) - VGS(cascode),
*          and every unit sink elsewhere, with the same gates and the same stack, copies that
*          VDS and so copies the reference current exactly (no channel-length error).
*   PMOS:  VCP = VBP - I*RP, the same on the source side; its 50 uA is drawn by one NMOS unit
*          sink of this cell, so it follows IREF through a cascoded 1:1 mirror.
* RN and RP are the project's unit resistor: the bottom VDS tracks resistor and Vdsat together
* (low resistors at ss/-40 C where Vdsat is least, high at ff/125 C where it is largest).
*
* Start-up: no self-biased loop. The NMOS branch is a monotonic diode stack driven directly by
* the bench reference current IREF, so it can only settle at one point; the PMOS branch is then
* pulled by a cascoded NMOS sink that is already on, which pulls VCP and VBP down until the PMOS
* stack carries 50 uA. There is no zero-current state to leave, so no start-up circuit.
*
* Current: IREF (50 uA) + the PMOS branch (50 uA) = 100 uA against a 150 uA budget.

.subckt bias IREF VBN VCN VBP VCP VDD VSS

* ---- NMOS reference: IREF -> VCN -> RN -> VBN (cascode drain, bottom gate) ----
* RN: 5 unit resistors in series, about 5 kohm at tt: 0.25 V of level shift, which with
* VGS(bottom) - VGS(cascode, shorter) puts the bottom near Vdsat + 0.1 V (4 units left the Z
* sinks' bottom devices 39 mV above Vdsat at ff, 125 C, 1.62 V, and the Z node's resistance,
* which sets the common-mode loop's DC gain, fell with it).
XRN1 VCN rn1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN4 rn3 rn4 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRN5 rn4 VBN VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* IREF enters one unit resistor above VCN (the pin and VCN are two nets; 50 mV of headroom).
XRN0 IREF VCN VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* reference cascode: the unit cascode, gate VCN (copied by every unit sink)
XMN2 VBN VCN nn1 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* reference bottom: the unit bottom device, gate VBN = its drain through the cascode
XMN1 nn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- PMOS reference: VDD -> unit source stack -> VBP -> RP -> VCP -> NMOS unit sink ----
* bottom (gate VBP) and cascode (gate VCP): the PMOS unit itself
XMP1 np1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP2 VBP VCP np1 VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* RP: 4 unit resistors, 0.2 V of level shift (same reasoning as RN)
XRP1 VBP rp1 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po_1p41 l=3.14
XRP4 rp3 VCP VSS sky130_fd_pr__res_high_po_1p41 l=3.14
* the NMOS unit sink that draws the PMOS branch's 50 uA from VCP (drain near VDD - 0.9 V)
XMN4 VCP VCN nn2 VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMN3 nn2 VBN VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends bias
