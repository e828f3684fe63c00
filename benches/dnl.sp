Texel-Gain dnl bench: gain at 10 kHz for all 64 codes and input offset at code 63, default trim
.include benches/harness.inc
.option klu
Vlpd lpd 0 0
Vlg5 lg5 0 0
Vlg4 lg4 0 0
Vlg3 lg3 0 0
Vlg2 lg2 0 0
Vlg1 lg1 0 0
Vlg0 lg0 0 0
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 dc 0.9 ac 0.5
Vsn sn 0 dc 0.9 ac -0.5
.save v(outp) v(outn) v(inp) v(inn) v(vdd)
.control
set num_threads=1
* one line per code appended to dnl_gain.txt; the first write starts the file
unset appendwrite
* the code counter is a control variable (global); vectors live in each analysis' plot
* each ac keeps its operating point as a plot of its own, op1 to op64, for the offset below
option keepopinfo
* the level of a 1, read from the supply source
let vsupply = @vdd[dc]
set vhigh = "$&vsupply"
set kk = 0
repeat 64
  let b5 = floor($kk/32)
  let b4 = floor($kk/16) - 2*floor($kk/32)
  let b3 = floor($kk/8) - 2*floor($kk/16)
  let b2 = floor($kk/4) - 2*floor($kk/8)
  let b1 = floor($kk/2) - 2*floor($kk/4)
  let b0 = $kk - 2*floor($kk/2)
  let x5 = b5*$vhigh
  alter vlg5 dc = $&x5
  let x4 = b4*$vhigh
  alter vlg4 dc = $&x4
  let x3 = b3*$vhigh
  alter vlg3 dc = $&x3
  let x2 = b2*$vhigh
  alter vlg2 dc = $&x2
  let x1 = b1*$vhigh
  alter vlg1 dc = $&x1
  let x0 = b0*$vhigh
  alter vlg0 dc = $&x0
  ac lin 1 10k 10k
  let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
  wrdata dnl_gain.txt gain
  set appendwrite
  let knext = $kk + 1
  set kk = "$&knext"
end
echo "codes_run = $kk"

* input-referred offset at code 63, inputs both at 0.9 V: the dc output over the signed gain at 10 kHz,
* where the phase is still near zero
let gain63 = real((v(outp) - v(outn))/(v(inp) - v(inn)))
let gain63_db = db(gain63)
setplot op64
let vod = v(outp) - v(outn)
let vod_mv = 1e3*vod
let vos_uv = 1e6*vod/ac64.gain63
echo "gain63_db = $&ac64.gain63_db"
echo "vod_mv = $&vod_mv"
echo "vos_uv = $&vos_uv"
.endc
.end
