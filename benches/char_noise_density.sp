Texel-Gain noise_density bench: input-referred noise density at code 63, 1 kHz to 10 MHz, from .noise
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
noise v(outp,outn) Vsp dec 20 1k 10meg
* the spectra are the plot before the totals
setplot previous
wrdata noise_density_raw.txt inoise_spectrum
.endc
.end
