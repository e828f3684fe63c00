Texel-Gain offset bench: input-referred offset at code 63, default trim
.include benches/harness.inc
.option klu
Vlpd lpd 0 0
Vlg5 lg5 0 {vdd}
Vlg4 lg4 0 {vdd}
Vlg3 lg3 0 {vdd}
Vlg2 lg2 0 {vdd}
Vlg1 lg1 0 {vdd}
Vlg0 lg0 0 {vdd}
* default trim 8 = 1000
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 dc 0.9 ac 0.5
Vsn sn 0 dc 0.9 ac -0.5
.save v(outp) v(outn) v(inp) v(inn)
.control
set num_threads=1
* code 63, inputs both at 0.9 V
op
let vod = v(outp) - v(outn)
* signed gain at 10 kHz, where the phase is still near zero
ac lin 1 10k 10k
let gain = real((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain_db = db(gain)
let vos_uv = 1e6*op1.vod/gain
let vod_mv = 1e3*op1.vod
echo "gain63_db = $&gain_db"
echo "vod_mv = $&vod_mv"
echo "vos_uv = $&vos_uv"
.endc
.end
