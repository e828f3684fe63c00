Texel-Gain source bench: gain at code 63 with the transistor and the ideal generator, at the corner and at its trim point; tail current against supply
.include benches/harness.inc
.option klu
Vlpd lpd 0 0
Vlg5 lg5 0 {vdd}
Vlg4 lg4 0 {vdd}
Vlg3 lg3 0 {vdd}
Vlg2 lg2 0 {vdd}
Vlg1 lg1 0 {vdd}
Vlg0 lg0 0 {vdd}
* default trim 8 = 1000
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 dc 0.9 ac 0.5
Vsn sn 0 dc 0.9 ac -0.5
* the run's own temperature, read back as a voltage
Btchk tchk 0 V=temper
Rtchk tchk 0 1meg
.save v(outp) v(outn) v(inp) v(inn) v(vdd) v(iref) v(tchk) i(Viref)
.save @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
* each ac keeps its operating point as the plot op1, which nothing else precedes after a destroy

* the corner, transistor generator
option keepopinfo
ac lin 1 10k 10k
let g = db(abs(v(outp) - v(outn))/abs(v(inp) - v(inn)))
set g_t = "$&g"
setplot op1
let corner_vdd = v(vdd)
let corner_temp = v(tchk)
set cvdd = "$&corner_vdd"
set ctemp = "$&corner_temp"
let iref_t = i(Viref)*1e6
set iref_t = "$&iref_t"
let vpin_t = v(iref)
set vpin_t = "$&vpin_t"
destroy all

* the corner, ideal generator
alter vptat_ideal dc=1
ac lin 1 10k 10k
let g = db(abs(v(outp) - v(outn))/abs(v(inp) - v(inn)))
set g_i = "$&g"
setplot op1
let iref_i = i(Viref)*1e6
set iref_i = "$&iref_i"
destroy all

* tail current at code 63 at 1.62, 1.8 and 1.98 V, the corner's temperature, ideal generator
alterparam ptat_ideal=1
alterparam vdd=1.62
reset
op
let it = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]
let chk = v(vdd)
set it_low = "$&it"
set v_low = "$&chk"
alterparam vdd=1.8
reset
op
let it = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]
let chk = v(vdd)
set it_mid = "$&it"
set v_mid = "$&chk"
alterparam vdd=1.98
reset
op
let it = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]
let chk = v(vdd)
set it_high = "$&it"
set v_high = "$&chk"
destroy all

* the trim point: 1.8 V, 27 C, the corner's process; ideal, then transistor generator
alterparam vdd=1.8
reset
option temp=27
option keepopinfo
ac lin 1 10k 10k
let g = db(abs(v(outp) - v(outn))/abs(v(inp) - v(inn)))
set g_i_trim = "$&g"
setplot op1
let chk = v(tchk)
set trim_temp = "$&chk"
destroy all
alterparam ptat_ideal=0
reset
option temp=27
option keepopinfo
ac lin 1 10k 10k
let g = db(abs(v(outp) - v(outn))/abs(v(inp) - v(inn)))
set g_t_trim = "$&g"
setplot op1
let chk = v(tchk)
set trim_temp2 = "$&chk"
let vpin = v(iref)
set vpin_trim = "$&vpin"
destroy all

* figures
let shift = ($g_t - $g_i) - ($g_t_trim - $g_i_trim)
let low_pct = 100*($it_low/$it_mid - 1)
let high_pct = 100*($it_high/$it_mid - 1)
let err_pct = 100*($iref_t/$iref_i - 1)
* every run at its own supply and temperature, or no figures
let bad = (abs($v_low - 1.62) gt 1e-9) + (abs($v_mid - 1.8) gt 1e-9) + (abs($v_high - 1.98) gt 1e-9)
let bad = bad + (abs($trim_temp - 27) gt 1e-9) + (abs($trim_temp2 - 27) gt 1e-9)
if bad gt 0
  echo "source bench: a run is not at its supply or temperature: $v_low $v_mid $v_high V, $trim_temp $trim_temp2 C"
else
  echo "corner_vdd_v = $cvdd"
  echo "corner_temp_c = $ctemp"
  echo "gain_t_db = $g_t"
  echo "gain_i_db = $g_i"
  echo "gain_t_trim_db = $g_t_trim"
  echo "gain_i_trim_db = $g_i_trim"
  echo "shift_db = $&shift"
  echo "iref_t_ua = $iref_t"
  echo "iref_i_ua = $iref_i"
  echo "iref_err_pct = $&err_pct"
  echo "vpin_v = $vpin_t"
  echo "vpin_trim_v = $vpin_trim"
  echo "itail_low_pct = $&low_pct"
  echo "itail_high_pct = $&high_pct"
end
.endc
.end
