Texel-Gain mode-change bench: lin toggled at 10 us with a 500 kHz sine present, code 63, both directions
* the input gives 200 mVpp out in normal mode; the output is recorded 5 us before to 25 us after the change
.include benches/harness.inc
.option klu
.param lin_at=10u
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
.param amp=0.01
Vsp sp 0 dc 0.9 ac 0.5 sin(0.9 {amp/2} 500k 0 0 0)
Vsn sn 0 dc 0.9 ac -0.5 sin(0.9 {amp/2} 500k 0 0 180)
.save v(outp) v(outn) v(lin) v(vdd)
.control
set num_threads=1
* normal mode: the input for 200 mVpp out
alterparam lin=0
reset
op
ac lin 1 500k 500k
let a = 0.1/mag(v(outp) - v(outn))
echo "amp_in_v = $&a"
alterparam amp = $&a
reset
tran 20n 35u 5u
let vout = v(outp) - v(outn)
wrdata modechange_up.txt vout v(lin)
alterparam lin=1
reset
tran 20n 35u 5u
let vout = v(outp) - v(outn)
wrdata modechange_down.txt vout v(lin)
.endc
.end
