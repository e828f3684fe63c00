Texel-Gain array bench: tail current of tg_dac for all 64 codes
.include cells/tg_trim.spice
* direct Newton fails at every code and costs 100 iterations before gmin stepping; the macro's larger gmin
* steps made this deck 16 % slower over the 30 samples, so it keeps the default ones
.option klu noopiter
.include benches/ptat.inc
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd + ptat_dsup}
Vpd pd 0 0
xptat vsup 0 idac 0 tg_ptat
* default trim 8
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
xt vdd 0 idac pd t3 t2 t1 t0 vgn vgc tg_trim
xdut vdd 0 vgn vgc tail g5 g4 g3 g2 g1 g0 tg_dac
Vg5 g5 0 0
Vg4 g4 0 0
Vg3 g3 0 0
Vg2 g2 0 0
Vg1 g1 0 0
Vg0 g0 0 0

* tail held at the variable pair's source voltage at code 63: macro ac bench, vtail63_v,
* at tt (27 C), ss_cold (-40 C) and ff_hot (85 C)
Btail tailv 0 V = temper < -10 ? 0.675 : (temper > 60 ? 1.026 : 0.852)

Vsense tail tailv 0
.save i(Vsense) v(vdd)
.control
* one line per code appended to array_itail.txt; a sweep of the code source would fall back to gmin
* stepping at most code changes, so each code takes its own operating point
unset appendwrite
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
  alter vg5 dc = $&x5
  let x4 = b4*$vhigh
  alter vg4 dc = $&x4
  let x3 = b3*$vhigh
  alter vg3 dc = $&x3
  let x2 = b2*$vhigh
  alter vg2 dc = $&x2
  let x1 = b1*$vhigh
  alter vg1 dc = $&x1
  let x0 = b0*$vhigh
  alter vg0 dc = $&x0
  op
  let code = $kk
  let itail = -i(Vsense)
  wrdata array_itail.txt code itail
  set appendwrite
  let knext = $kk + 1
  set kk = "$&knext"
end
.endc
.end
