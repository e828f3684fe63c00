Texel-Gain thd bench: THD at code 63, 100 kHz, 200 mVpp differential output, from a transient
* per trim code: ac sets the input for 200 mVpp out, then 2.5 periods, the last 2 kept
.include benches/harness.inc
.option klu
.param amp=0.01 k3=1
Vlpd lpd 0 0
Vlg5 lg5 0 {vdd}
Vlg4 lg4 0 {vdd}
Vlg3 lg3 0 {vdd}
Vlg2 lg2 0 {vdd}
Vlg1 lg1 0 {vdd}
Vlg0 lg0 0 {vdd}
Vlt3 lt3 0 {vdd*k3}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 dc 0.9 ac 0.5 sin(0.9 {amp/2} 100k 0 0 0)
Vsn sn 0 dc 0.9 ac -0.5 sin(0.9 {amp/2} 100k 0 0 180)
.save v(outp) v(outn) v(inp) v(inn)
.control
set num_threads=1
* ---- default trim 8 ----
ac lin 1 100k 100k
let amp8 = 0.1/mag(v(outp) - v(outn))
echo "amp_in_t8_v = $&amp8"
alterparam amp = $&amp8
reset
tran 50n 25u 4.5u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata thd_t8.txt vout vin
* ---- trim 0 ----
alterparam k3 = 0
reset
ac lin 1 100k 100k
let amp0 = 0.1/mag(v(outp) - v(outn))
echo "amp_in_t0_v = $&amp0"
alterparam amp = $&amp0
reset
tran 50n 25u 4.5u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata thd_t0.txt vout vin
.endc
.end
