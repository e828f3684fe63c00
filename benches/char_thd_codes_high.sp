Texel-Gain thd_codes_high bench: THD at codes 32 to 63, 100 kHz, output set for 200 mVpp differential, default trim
* per code: ac sets the input for 200 mVpp out, then 3 periods, the last 2 kept
.include benches/harness.inc
.option klu
.param amp=0.01 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0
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
Vsp sp 0 dc 0.9 ac 0.5 sin(0.9 {amp/2} 100k 0 0 0)
Vsn sn 0 dc 0.9 ac -0.5 sin(0.9 {amp/2} 100k 0 0 180)
.save v(outp) v(outn) v(inp) v(inn)
.control
set num_threads=1

* the code sets parameters, so each reset keeps it
set kk = 32
repeat 32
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
  ac lin 1 100k 100k
  let amp_in = 0.1/mag(v(outp) - v(outn))
  alterparam amp = $&amp_in
  reset
  tran 50n 30u 9.5u
  let vout = v(outp) - v(outn)
  let vin = v(inp) - v(inn)
  set fname = "thd_code_{$kk}.txt"
  wrdata $fname vout vin
  let knext = $kk + 1
  set kk = "$&knext"
end
.endc
.end
