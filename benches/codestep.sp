Texel-Gain codestep bench: code steps with a DC input, glitch and settling at the output
* 3 mV DC in; code 31, then 32, 31, 62, 63, 0, 63 from 1, 3, 5, 7, 9, 11 us; 2 us a step
.include benches/harness.inc
.option klu
Vlpd lpd 0 0
Vlg5 lg5 0 pwl(0 0 1u 0 1.002u {vdd} 3u {vdd} 3.002u 0 5u 0 5.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Vlg4 lg4 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Vlg3 lg3 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Vlg2 lg2 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Vlg1 lg1 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Vlg0 lg0 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd} 5u {vdd} 5.002u 0 7u 0 7.002u {vdd} 9u {vdd} 9.002u 0 11u 0 11.002u {vdd})
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 0.9015
Vsn sn 0 0.8985
.save v(outp) v(outn)
.control
set num_threads=1
tran 5n 13u 0 5n
let vout = v(outp) - v(outn)
let vcm = 0.5*(v(outp) + v(outn))
wrdata codestep.txt vout vcm
.endc
.end
