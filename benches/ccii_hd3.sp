redfern-vga ccii_hd3: the conveyor core's third harmonic at code 7, full output, 1 MHz
*
* One half-circuit (ccii_half, benches/ccii_fixture.inc, as the ccii bench builds it) at the
* channel's code-7 operating point a side:
*   X with XS on it, loaded by rl7 = R_7/2 to 0.9 V (the selected leg's half to the virtual ground
*   of the differential signal; 89.15 ohm nominal);
*   Y at 0.9 V through 100 ohm from a 1 MHz sine of vamp = ix_pk x rl7 (11.14 mV nominal), so the
*   X current swings +/- ix_pk, the leg current at 0.5 Vppd out at code 7 (125 uA nominal);
*   Z through one unit resistor (res_high_po_5p73 l=16.35, as Rz in cells/zload.spice; the model's
*   command bench puts the run's own Rz device from zload here) to a source at vzhold, so that Z swings as in the channel (about 125 mV a side). vzhold is 0.4 VDD when
*   the bench runs alone; the model's command bench (model/model_bench.py) sets it to the Z level
*   that the zload bench reads (vz_dc_v), as it does for the ccii bench, and sets rl7 and ix_pk
*   to the corner's R_7/2 (rx_array bench) and the leg current that gives 0.5 Vppd out.
* The channel's two conveyors are in antiphase: the differential output keeps each side's odd
* harmonics and cancels the even ones, so this side's third harmonic at Z is the channel's share
* from the conveyor and Rz (the buffer's share is the outbuf bench's).
* The transient runs 12 us with at most tstep between points, after an operating point at the
* sine's centre; model/model_bench.py analyses the last ten whole cycles (2 to 12 us).
* Writes ccii_hd3.txt: vz (Z less vzhold) and ix (the X current into the load), against time.
.include cells/bias.spice
.include benches/ccii_fixture.inc

.param vzhold = {0.4*vdd}
.param rl7 = 89.15
.param ix_pk = 125u
.param vamp = {ix_pk*rl7}
VDD vdd 0 {vdd}

VY ysig 0 DC 0.9 SIN(0.9 {vamp} 1e6 0 0 0)
RY ysig y 100
XH y x x z vdd vdd ccii_half
RL x xl {rl7}
VL xl 0 0.9
XRZ z zr 0 sky130_fd_pr__res_high_po_5p73 l=16.35
VZ zr 0 {vzhold}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set tstep = 2n
op
let vzop = (v(z) - v(zr))*1e3
let izop = i(vz)*1e6
echo "vz_op_mv = $&vzop"
echo "iz_op_ua = $&izop"
tran $tstep 12u 0 $tstep
let vz = v(z) - v(zr)
let ix = i(vl)
let iz = i(vz)
wrdata ccii_hd3.txt vz ix iz
.endc
.end
