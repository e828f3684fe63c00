Texel-Gain array bench: tail current of tg_dac for all 64 codes
.include cells/tg_trim.spice
.option klu
.include benches/ptat.inc
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vpd pd 0 0
xptat vsup 0 idac tg_ptat
* default trim 8
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
xt vdd 0 idac pd t3 t2 t1 t0 vgn vgc tg_trim
xdut vdd 0 vgn vgc tail g5 g4 g3 g2 g1 g0 tg_dac

* code levels from one swept source
Vcode code 0 0
Bg5 g5 0 V = {vdd}*floor(v(code)/32 + 0.01)
Bg4 g4 0 V = {vdd}*(floor(v(code)/16 + 0.01) - 2*floor(v(code)/32 + 0.01))
Bg3 g3 0 V = {vdd}*(floor(v(code)/8 + 0.01) - 2*floor(v(code)/16 + 0.01))
Bg2 g2 0 V = {vdd}*(floor(v(code)/4 + 0.01) - 2*floor(v(code)/8 + 0.01))
Bg1 g1 0 V = {vdd}*(floor(v(code)/2 + 0.01) - 2*floor(v(code)/4 + 0.01))
Bg0 g0 0 V = {vdd}*(floor(v(code) + 0.01) - 2*floor(v(code)/2 + 0.01))

* tail held at the variable pair's source voltage at code 63: macro ac bench, vtail63_v,
* at tt (27 C), ss_cold (-40 C) and ff_hot (85 C)
Btail tailv 0 V = temper < -10 ? 0.675 : (temper > 60 ? 1.026 : 0.852)

Vsense tail tailv 0
.save i(Vsense)
.control
dc Vcode 0 63 1
let itail = -i(Vsense)
wrdata array_itail.txt itail
.endc
.end
