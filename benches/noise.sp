redfern-vga noise: input-referred noise of the channel at code 7 (21 dB), from .noise
* An estimate from ngspice's small-signal .noise at the operating point (the channel is not
* clocked; ngspice has no periodic noise analysis, and its devices are silent in transient).
* The differential input comes from one source VID (ac 1) split by two controlled sources into
* +vid/2 and -vid/2 about the 0.9 V common mode, so that .noise refers the output noise
* v(outp,outn) to the differential input; the 100 ohm source resistors of channel_env.inc stay
* in and make their own noise.
* Two runs:
* - at 1 MHz alone: the input-referred density and each device's output density there
*   (noise_1mhz.txt);
* - 10 kHz to 30 MHz, linear, 3000 points (10 kHz apart): the integrated input-referred noise
*   and each device's integrated share (pts_per_summary; noise_band.txt), and the densities over
*   the band (noise_spectrum.txt). 30 MHz is the least -3 dB bandwidth that the specification
*   allows at 21 dB: the band the channel must at least pass.
* benches/measure.py noise groups the devices (input pairs, mirrors, output stages, Rz, the
* selected leg, its switches, the 100 ohm sources, the buffers, the rest) from the run's netlist
* and prints the figures.
* No KLU: it breaks .noise.
.include cells/vga_channel.spice
.include benches/channel_env.inc
.include benches/pins_env.inc
VDD vdd 0 {vdd}
IREF vdd iref 50u
VCM cm 0 0.9
VID vid 0 dc 0 ac 1
EP inp_s cm vid 0 0.5
EN inn_s cm vid 0 -0.5
* code 7: all pins high
VG0 g0_s 0 dc {vdd}
VG1 g1_s 0 dc {vdd}
VG2 g2_s 0 dc {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vod = v(outp) - v(outn)
wrdata noise_op.txt vod
* the density at 1 MHz: total input-referred, total output, and each device's output share
noise v(outp,outn) vid lin 1 1e6 1e6 1
wrdata noise_1mhz.txt all
* the band: integrated input- and output-referred noise, the total and each device's share
noise v(outp,outn) vid lin 3000 1e4 3e7 1
wrdata noise_band.txt all
* the band's spectral plot (the one before): the densities alone, for the datasheet's plot
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
