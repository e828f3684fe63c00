Texel-Gain thd_amplitude bench: THD at code 63, 100 kHz, default trim, 50 to 600 mVpp differential output
* the ac gain sets the input for each amplitude, then 3 periods, the last 2 kept
.include benches/harness.inc
.option klu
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
.save v(outp) v(outn) v(inp) v(inn)
.control
set num_threads=1

* gain at 100 kHz
ac lin 1 100k 100k
let gain100k = mag(v(outp) - v(outn))
set gain = "$&gain100k"

* one transient per amplitude; amp is the differential input peak
foreach vpp 50 100 200 300 400 500 600
  let amp_in = $vpp*1e-3/(2*$gain)
  alterparam amp = $&amp_in
  reset
  tran 50n 30u 9.5u
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  set fname = "thd_amplitude_{$vpp}.txt"
  wrdata $fname vout vin
end
.endc
.end
