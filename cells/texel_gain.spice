* Texel-Gain, 6-bit programmable-gain amplifier for an ADC input
.subckt texel_gain vdd vss inp inn outp outn iref pd g5 g4 g3 g2 g1 g0 t3 t2 t1 t0 lin
xb vdd vss iref pd vbn vbc vbnb vbcb idac tg_bias
xt vdd vss idac pd t3 t2 t1 t0 vgn vgc tg_trim
xd vdd vss vgn vgc tail g5 g4 g3 g2 g1 g0 tg_dac
xs1 vdd vss inp inn o1p o1n vbn vcas lin tg_stage1
xl vdd vss o1p o1n vbn vbc lin tg_lin
xs2 vdd vss o1p o1n tail vcas o2p o2n tg_stage2
xbuf vdd vss o2p o2n outp outn vbnb vbcb tg_buffer

* wire estimates, about 0.1 fF/um
Cw_o1p o1p vss 15f  $ 150 um to stage 2
Cw_o1n o1n vss 15f
Cw_o2p o2p vss 15f  $ 150 um to the buffer
Cw_o2n o2n vss 15f
Cw_tail tail vss 10f  $ 100 um from the drawn array to stage 2
Cw_vbn vbn vss 40f  $ 400 um bias lines
Cw_vbnb vbnb vss 40f
Cw_vbcb vbcb vss 40f
Cw_vcas vcas vss 20f
Cw_idac idac vss 20f
Cw_inp inp vss 10f  $ 100 um to the pins
Cw_inn inn vss 10f
Cw_outp outp vss 10f
Cw_outn outn vss 10f

* follower p-well to deep n-well junctions, 85 fF at 0.9 V reverse
Cj_outp outp vdd 85f
Cj_outn outn vdd 85f
.ends texel_gain
