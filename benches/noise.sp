lunro noise: input-referred noise of the pair and its loads, an estimate from .noise
.include supplies.spice
.include ../spice/lunro_pair.spice

* The rings copy the load currents, so the noise that reaches them is that of
* VNA - VNB. The copy devices are not in this deck, so their gate capacitance
* on VNA and VNB is left out.
xlevel en en_a vdda vddd vssa vssd lunro_level
xbias iref en_a vbp vbpc vbn hold_n vdda vssa lunro_bias
xpair vfb vref vbp vbpc en_a hold_n vna vnb vdda vssa lunro_pair
cvbn vbn vssa 50f

vrail rail 0 {vdd}
vclk clk_src 0 0
ven en_src 0 {vddd}
vrst rst_src 0 0
vdv dv 0 0 ac 1
evfb vfb_src vref_src dv 0 1

.control
set num_threads=1
op

* A 500 ns sample averages the input with sinc(f T), whose noise bandwidth is
* 1 / (2 T) = 1 MHz; the flicker corner lies inside it.
noise v(vna, vnb) vdv dec 20 100 1meg
setplot noise2
* inoise_total is already an rms voltage
let sample_noise_uv = inoise_total * 1e6
let sample_noise_lsb = sample_noise_uv / 15000
print sample_noise_uv sample_noise_lsb
setplot noise1
let density = inoise_spectrum
let density_10k_nv = density[40] * 1e9
let density_1meg_nv = density[80] * 1e9
let frequency_10k = frequency[40]
let frequency_1meg = frequency[80]
print frequency_10k density_10k_nv frequency_1meg density_1meg_nv
.endc
.end
