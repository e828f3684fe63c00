* tg_stage2: the variable-gain stage of Texel-Gain (architecture.md, tg_stage2 row; DR-1, DR-4, DR-10).
* A weak-inversion NMOS pair on the DAC's tail, under NMOS cascodes (gate vcas), with res_high_po loads.
* In weak inversion gm = I/(n*U_T), so with I_tail = (code + 4)*I_u (PTAT) and R_L2 of the same resistor
* as the bias generator's R_ptat, A2 = (I_tail/2)*R_L2/(n*U_T) is linear in code and free of U_T and of
* the sheet resistance. The cascode keeps the pair's gds off R_L2 (DR-1).
* Non-inverting: o2p follows o1p (o1p raises M1's current, which drops across o2n's load).
*
* ports: vdd vss o1p o1n tail vcas o2p o2n
.subckt tg_stage2 vdd vss o1p o1n tail vcas o2p o2n
* pair: W/L = 5000 (900 um / 0.18 um, 60 fingers of 15 um) keeps code 63 in weak inversion:
* gm/ID at 67 uA over gm/ID at 4 uA >= 0.92 at tt, ss_cold, ff_hot (plain ngspice dc sweep of one device,
* V_SB = 0.8 V); L = 0.18 um bin gave a flatter gm/ID than 0.25 um at ss_cold (0.934 against 0.905).
XM1 d1 o1p tail vss sky130_fd_pr__nfet_01v8 w=900 l=0.18 nf=60 ad=135 as=139.35 pd=961.8 ps=1001.6
XM2 d2 o1n tail vss sky130_fd_pr__nfet_01v8 w=900 l=0.18 nf=60 ad=135 as=139.35 pd=961.8 ps=1001.6
* cascodes: same size as the pair, so the pair's V_DS = (vcas - V(o1))/n, about 0.2 V with vcas from
* stage 1's replica; drains on the far load so that the stage is non-inverting.
XM3 o2n vcas d1 vss sky130_fd_pr__nfet_01v8 w=900 l=0.18 nf=60 ad=135 as=139.35 pd=961.8 ps=1001.6
XM4 o2p vcas d2 vss sky130_fd_pr__nfet_01v8 w=900 l=0.18 nf=60 ad=135 as=139.35 pd=961.8 ps=1001.6
* loads R_L2: two equal res_high_po segments of 7.9 um (~4.2 kOhm). 8.3 um gave 24.38 dB for the whole
* macro at code 63, tt, default trim (ac bench, first macro run); 7.9 um takes it to the 24.0 dB centre of
* the trim (DR-3; the buffer lost 0.07 dB, not the planned 0.4 dB, so A2 sits near 16.6 dB).
XRLP1 vdd rp1 vss sky130_fd_pr__res_high_po_1p41 l=7.9
XRLP2 rp1 o2p vss sky130_fd_pr__res_high_po_1p41 l=7.9
XRLN1 vdd rn1 vss sky130_fd_pr__res_high_po_1p41 l=7.9
XRLN2 rn1 o2n vss sky130_fd_pr__res_high_po_1p41 l=7.9
.ends tg_stage2
