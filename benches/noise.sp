Texel-Gain noise bench: input-referred noise at code 63, 1 kHz to 1 MHz, from .noise
* Row input_noise (vin_uvrms <= 20 uVrms). The input is differential: Vsp carries the ac stimulus, so
* v(sp) - v(sn) = v(sp) and noise referred to Vsp is the differential input noise, the two 50 ohm source
* resistors included. Also prints the input density at 1 kHz and 100 kHz (DR-7) in nV/sqrt(Hz).
* ngspice's .noise gives the small-signal noise of this continuous-time circuit (nothing in it is clocked).
.include benches/harness.inc
Vlpd lpd 0 0
Vlg5 lg5 0 {vdd}
Vlg4 lg4 0 {vdd}
Vlg3 lg3 0 {vdd}
Vlg2 lg2 0 {vdd}
Vlg1 lg1 0 {vdd}
Vlg0 lg0 0 {vdd}
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 dc 0.9 ac 1
Vsn sn 0 dc 0.9
.control
set num_threads=1
op
noise v(outp,outn) Vsp dec 40 1k 1meg
* noise1: spectra; noise2: totals over the band
setplot noise1
* dec 40 from 1 kHz: point 0 is 1 kHz, point 80 is 100 kHz; a density is set only where the frequency
* is that one, so a changed sweep leaves it undefined and the echo below fails the run
if abs(real(frequency[0])/1e3 - 1) < 1e-6
  let vn1k_nv = inoise_spectrum[0]*1e9
end
if abs(real(frequency[80])/1e5 - 1) < 1e-6
  let vn100k_nv = inoise_spectrum[80]*1e9
end
setplot noise2
let vin_uvrms = inoise_total*1e6
let vout_uvrms = onoise_total*1e6
echo "vin_uvrms = $&vin_uvrms"
echo "vout_uvrms = $&vout_uvrms"
echo "vn1k_nv = $&noise1.vn1k_nv"
echo "vn100k_nv = $&noise1.vn100k_nv"
.endc
.end
