redfern-vga outbuf: follower gain, VSG, pole and source headroom
* The bias cell feeds one outbuf. IN comes from a source whose DC level is found per corner by a
* DC sweep (OUT = 1.1 V, 0.975 V and 1.225 V: the bias point and the two ends of +/-0.125 V).
* OUT carries 1 pF and 200 kohm (the stand-in for the sense divider). The outbuf has its own VDD
* source, so that i_vdd_ua is the cell's own supply current: its 10 source devices and the
* 50 uA bias branch of its drain bootstrap.
* {vdd} is the corner's supply, given by signoff.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1Meg
Xb iref 0 vbn vcn vbg pdb vdd 0 bias
Xdut in out vbn vcn 0 pdb vddb 0 outbuf
VIN vin 0 dc 0.5 ac 1
VMI vin in 0
COUT out 0 1p
RL out 0 200k

.control
set num_threads=1
* -- find the input levels for OUT = 1.1, 0.975 and 1.225 V --
dc VIN 0 1.4 0.002
meas dc vin_mid when v(out)=1.1
meas dc vin_lo when v(out)=0.975
meas dc vin_hi when v(out)=1.225
set vmid = $&vin_mid
set vlo = $&vin_lo
set vhi = $&vin_hi
* -- bias point at OUT = 1.1 V --
alter VIN dc = $vmid
op
let vsg = v(out) - v(in)
let vout = v(out)
let isrc = -i(vddb)*1e6
let vsd = v(vddb) - v(out)
echo "vin_dc_v = $vmid"
echo "vsg_v = $&vsg"
echo "vout_dc_v = $&vout"
echo "i_vdd_ua = $&isrc"
echo "vsd_src_v = $&vsd"
* -- gain, -3 dB pole and input capacitance at the bias point --
ac dec 40 1e5 2e10
meas ac g1m find vm(out) at=1e6
let g3 = g1m/sqrt(2)
meas ac f3 when vm(out)=g3 fall=1
let pole = f3/1e6
let cin = imag(i(vmi))/(2*pi*frequency)*1e15
meas ac cin_ff find cin at=1e7
echo "gain_1mhz = $&g1m"
echo "pole_mhz = $&pole"
echo "cin_10mhz_ff = $&cin_ff"
* -- small-signal gain at the two ends of the swing --
alter VIN dc = $vlo
ac lin 1 1e6 1e6
let glo = vm(out)
echo "gain_lo = $&glo"
alter VIN dc = $vhi
ac lin 1 1e6 1e6
let ghi = vm(out)
echo "gain_hi = $&ghi"
.endc
.end
