Texel-Gain swing bench: THD at code 63, 100 kHz, 400 and 600 mVpp differential output, in the mode the run sets
* per level: ac sets the input, a short transient corrects it for the fundamental's compression, then 3 periods, the last 2 kept
.include benches/harness.inc
.option klu
* amp: the differential input's peak
.param amp=0.01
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
Vsp sp 0 dc 0.9 ac 0.5 sin(0.9 {amp/2} 100k 0 0 0)
Vsn sn 0 dc 0.9 ac -0.5 sin(0.9 {amp/2} 100k 0 0 180)
.save v(outp) v(outn) v(inp) v(inn) v(lin) v(vdd)
.control
set num_threads=1
op
let lin_level = v(lin)/v(vdd)
echo "lin_level = $&lin_level"
ac lin 1 100k 100k
let gac = mag(v(outp) - v(outn))
* scalars cross the analyses' plots as control variables
set gac = "$&gac"
* ---- 400 mVpp; the fundamental over the last whole period (200 points of 50 ns) corrects the input ----
let a0 = 0.2/$gac
set a0 = "$&a0"
alterparam amp = $a0
reset
tran 50n 20u 9.5u
let vo = v(outp) - v(outn)
linearize vo
let ph = 2*pi*1e5*time[10,209]
let vs = vo[10,209]
let fa = 2*sqrt(mean(vs*cos(ph))^2 + mean(vs*sin(ph))^2)
let a1 = $a0*0.2/fa
echo "amp_in400_v = $&a1"
alterparam amp = $&a1
reset
tran 50n 30u 9.5u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata swing_400.txt vout vin
* ---- 600 mVpp ----
let a0 = 0.3/$gac
set a0 = "$&a0"
alterparam amp = $a0
reset
tran 50n 20u 9.5u
let vo = v(outp) - v(outn)
linearize vo
let ph = 2*pi*1e5*time[10,209]
let vs = vo[10,209]
let fa = 2*sqrt(mean(vs*cos(ph))^2 + mean(vs*sin(ph))^2)
let a1 = $a0*0.3/fa
echo "amp_in600_v = $&a1"
alterparam amp = $&a1
reset
tran 50n 30u 9.5u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
wrdata swing_600.txt vout vin
.endc
.end
