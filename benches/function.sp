Texel-Gain function bench: the whole macro in one transient, wake from power-down, then the gain law
* Rows function_typical (gain63_db, tt), function (law_err_db), wake (wake_us). tg.post reads
* function.txt (time, v(outp,outn), v(inp,inn)) and prints the figures.
*   0 to 2 us    pd high, code 63, default trim, 2 mV DC differential input, no sine (DR-8)
*   2 us         pd falls; wake_us = time until v(outp,outn) stays within 1 % of its value at 25 us
*   25 us        code 0 and a 100 kHz sine of 5 mV peak differential (on the 2 mV DC)
*   70 us        code 21;  115 us code 42;  160 us code 63;  each code's gain from a sine fit over the
*                last 4 periods (40 us) of its 45 us, in/out at the macro's pins
* Levels move with 2 ns edges at the level nodes and reach the pins through kit buffers.
.include benches/harness.inc
* bits 5, 3, 1: 1 (63) | 0 (0) | 0 (21) | 1 (42) | 1 (63)
* bits 4, 2, 0: 1 (63) | 0 (0) | 1 (21) | 0 (42) | 1 (63)
Vlpd lpd 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
Vlg5 lg5 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 115u 0 115.002u {vdd})
Vlg4 lg4 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 70u 0 70.002u {vdd} 115u {vdd} 115.002u 0 160u 0 160.002u {vdd})
Vlg3 lg3 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 115u 0 115.002u {vdd})
Vlg2 lg2 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 70u 0 70.002u {vdd} 115u {vdd} 115.002u 0 160u 0 160.002u {vdd})
Vlg1 lg1 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 115u 0 115.002u {vdd})
Vlg0 lg0 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 70u 0 70.002u {vdd} 115u {vdd} 115.002u 0 160u 0 160.002u {vdd})
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 sin(0.901 0.0025 100k 25u 0 0)
Vsn sn 0 sin(0.899 0.0025 100k 25u 0 180)
.save v(outp) v(outn) v(inp) v(inn) v(pd)
.control
set num_threads=1
tran 20n 205u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata function.txt vout vin
.endc
.end
