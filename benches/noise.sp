Texel-Gain noise bench: input-referred noise at code 63, 1 kHz to 1 MHz, from .noise
* the ac stimulus is on sp alone, so noise referred to Vsp is the differential input noise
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
noise v(outp,outn) Vsp dec 40 1k 1meg
* noise1: spectra; noise2: totals over the band
setplot noise1
* densities at 1 kHz and 100 kHz; a changed sweep leaves them unset and fails the run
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
