Texel-Gain function bench: the whole macro in one transient, wake from power-down, then the gain law
* pd falls at 2 us with 2 mV DC in; codes 0, 21, 42, 63 from 25, 55, 85, 115 us with a 100 kHz sine
.include benches/harness.inc
.option klu
* codes 63, 0, 21, 42, 63: bits 5, 3, 1 then bits 4, 2, 0
Vlpd lpd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Vlg5 lg5 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 85u 0 85.002u {vdd})
Vlg4 lg4 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 55u 0 55.002u {vdd} 85u {vdd} 85.002u 0 115u 0 115.002u {vdd})
Vlg3 lg3 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 85u 0 85.002u {vdd})
Vlg2 lg2 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 55u 0 55.002u {vdd} 85u {vdd} 85.002u 0 115u 0 115.002u {vdd})
Vlg1 lg1 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 85u 0 85.002u {vdd})
Vlg0 lg0 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 55u 0 55.002u {vdd} 85u {vdd} 85.002u 0 115u 0 115.002u {vdd})
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 sin(0.901 0.0025 100k 25u 0 0)
Vsn sn 0 sin(0.899 0.0025 100k 25u 0 180)
.save v(outp) v(outn) v(inp) v(inn) v(pd)
.control
set num_threads=1
tran 50n 140u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata function.txt vout vin
.endc
.end
