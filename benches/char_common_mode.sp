Texel-Gain common_mode bench: DC output common mode for every code at supplies 1.62, 1.8 and 1.98 V, default trim
.include benches/harness.inc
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
Vsp sp 0 0.9
Vsn sn 0 0.9
.save v(outp) v(outn) v(vdd)
.control
set num_threads=1
* one line per point appended to common_mode_raw.txt; the first write starts the file
unset appendwrite

* every supply of the harness follows vdd, the trim pin t3 with it
foreach supply 1.62 1.8 1.98
  alterparam vdd = $supply
  reset
  set kk = 0
  repeat 64
    let b5 = floor($kk/32)
    let b4 = floor($kk/16) - 2*floor($kk/32)
    let b3 = floor($kk/8) - 2*floor($kk/16)
    let b2 = floor($kk/4) - 2*floor($kk/8)
    let b1 = floor($kk/2) - 2*floor($kk/4)
    let b0 = $kk - 2*floor($kk/2)
    let x5 = b5*$supply
    alter vlg5 dc = $&x5
    let x4 = b4*$supply
    alter vlg4 dc = $&x4
    let x3 = b3*$supply
    alter vlg3 dc = $&x3
    let x2 = b2*$supply
    alter vlg2 dc = $&x2
    let x1 = b1*$supply
    alter vlg1 dc = $&x1
    let x0 = b0*$supply
    alter vlg0 dc = $&x0
    op
    let vdd_v = v(vdd)
    let code = $kk
    let vocm_v = 0.5*(v(outp) + v(outn))
    wrdata common_mode_raw.txt vdd_v code vocm_v
    set appendwrite
    let knext = $kk + 1
    set kk = "$&knext"
  end
end
.endc
.end
