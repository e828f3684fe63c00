* texel_gain: the Texel-Gain macro, a 6-bit programmable-gain amplifier for an ADC input (architecture.md).
* Wires the five leaves; the decks .include this file (signoff supplies the leaves by name).
*   inp/inn -> tg_stage1 (degenerated pair, 7.4 dB) -> o1p/o1n -> tg_stage2 (weak-inversion pair on the
*   DAC tail, 17.0 dB at code 63) -> o2p/o2n -> tg_buffer (body-tied followers) -> outp/outn
*   iref (PTAT, 10 uA, sunk) -> tg_bias -> vbn/vbc (sinks), idac -> tg_dac -> tail = (code + 4)*I_u
* Pins: g5..g0 gain code (g5 MSB), t3..t0 trim (default 1000), pd = 1 powers down: static CMOS levels.
*
* ports: vdd vss inp inn outp outn iref pd g5 g4 g3 g2 g1 g0 t3 t2 t1 t0
.subckt texel_gain vdd vss inp inn outp outn iref pd g5 g4 g3 g2 g1 g0 t3 t2 t1 t0
xb vdd vss iref pd vbn vbc idac tg_bias
xd vdd vss idac pd tail g5 g4 g3 g2 g1 g0 t3 t2 t1 t0 tg_dac
xs1 vdd vss inp inn o1p o1n vbn vcas tg_stage1
xs2 vdd vss o1p o1n tail vcas o2p o2n tg_stage2
xbuf vdd vss o2p o2n outp outn vbn vbc tg_buffer
* Estimated wire capacitance (first-cut floorplan, metal 1-2 at ~0.1 fF/um to substrate and neighbours),
* removed when a block is drawn and extracted:
*   o1p/o1n: 150 um from stage 1 to stage 2's gates; o2p/o2n: 150 um to the buffer
*   tail: 300 um across the DAC array (67 cells) to stage 2's sources
*   vbn/vbc: 400 um bias lines to stage 1 and the buffer; vcas: 200 um; idac: 200 um
*   inp/inn, outp/outn: 100 um to the macro's pins
Cw_o1p o1p vss 15f
Cw_o1n o1n vss 15f
Cw_o2p o2p vss 15f
Cw_o2n o2n vss 15f
Cw_tail tail vss 30f
Cw_vbn vbn vss 40f
Cw_vbc vbc vss 40f
Cw_vcas vcas vss 20f
Cw_idac idac vss 20f
Cw_inp inp vss 10f
Cw_inn inn vss 10f
Cw_outp outp vss 10f
Cw_outn outn vss 10f
* the followers' p-well/deep-n-well junctions (tg_buffer's note): 85 fF each at 0.9 V reverse, tt
Cj_outp outp vdd 85f
Cj_outn outn vdd 85f
.ends texel_gain
