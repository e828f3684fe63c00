Texel-Gain input_cm bench: gain at code 63, 10 kHz, against input common mode; range within 0.1 dB of the gain at 0.9 V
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
Vsp sp 0 dc 0.9 ac 0.5
Vsn sn 0 dc 0.9 ac -0.5
.save v(outp) v(outn) v(inp) v(inn)
.control
set num_threads=1
* one line per point appended to input_cm_raw.txt; the first write starts the file
unset appendwrite

* 0.5 to 1.5 V in 21 steps of 0.05 V
set kk = 0
repeat 21
  let vicm = 0.5 + 0.05*$kk
  alter vsp dc = $&vicm
  alter vsn dc = $&vicm
  ac lin 1 10k 10k
  let vicm_v = 0.5 + 0.05*$kk
  let gain_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
  wrdata input_cm_raw.txt vicm_v gain_db
  set appendwrite
  let knext = $kk + 1
  set kk = "$&knext"
end
.endc
.end
