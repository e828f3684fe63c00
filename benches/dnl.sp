Texel-Gain dnl bench: gain at 10 kHz for all 64 codes, default trim
.include benches/harness.inc
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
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
.save v(outp) v(outn) v(inp) v(inn)
.control
set num_threads=1
* one line per code (frequency, gain) appended to dnl_gain.txt; the first write starts the file
unset appendwrite
* the code counter is a control variable (global); vectors live in each analysis' plot
set kk = 0
repeat 64
  let b5 = floor($kk/32)
  let b4 = floor($kk/16) - 2*floor($kk/32)
  let b3 = floor($kk/8) - 2*floor($kk/16)
  let b2 = floor($kk/4) - 2*floor($kk/8)
  let b1 = floor($kk/2) - 2*floor($kk/4)
  let b0 = $kk - 2*floor($kk/2)
  alterparam c5 = $&b5
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0
  reset
  op
  ac lin 1 10k 10k
  let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inn))
  wrdata dnl_gain.txt gain
  set appendwrite
  let knext = $kk + 1
  set kk = "$&knext"
end
echo "codes_run = $kk"
.endc
.end
