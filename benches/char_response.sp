Texel-Gain response bench: gain at the pins, 1 kHz to 1 GHz, codes 0, 32, 63, default trim; bandwidth from the source as in ac.sp
.include benches/harness.inc
.param c5=1 c4=1 c3=1 c2=1 c1=1 c0=1
Vlpd lpd 0 0
Vlg5 lg5 0 {vdd*c5}
Vlg4 lg4 0 {vdd*c4}
Vlg3 lg3 0 {vdd*c3}
Vlg2 lg2 0 {vdd*c2}
Vlg1 lg1 0 {vdd*c1}
Vlg0 lg0 0 {vdd*c0}
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 dc 0.9 ac 0.5
Vsn sn 0 dc 0.9 ac -0.5
.save v(outp) v(outn) v(inp) v(inn) v(sp) v(sn)
.control
set num_threads=1

* code 63
ac dec 20 1k 1g
let gain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let source_db = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
wrdata response_code63.txt gain_db source_db

* code 32
alterparam c4=0
alterparam c3=0
alterparam c2=0
alterparam c1=0
alterparam c0=0
reset
ac dec 20 1k 1g
let gain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let source_db = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
wrdata response_code32.txt gain_db source_db

* code 0
alterparam c5=0
reset
ac dec 20 1k 1g
let gain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let source_db = db(v(outp) - v(outn)) - db(v(sp) - v(sn))
wrdata response_code0.txt gain_db source_db
.endc
.end
