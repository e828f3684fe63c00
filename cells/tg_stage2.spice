* tg_stage2: the variable-gain stage of Texel-Gain (architecture.md, tg_stage2 row; DR-1, DR-4, DR-10).
* A weak-inversion NMOS pair on the DAC's tail, under NMOS cascodes (gate vcas), with res_high_po loads.
* In weak inversion gm = I/(n*U_T), so with I_tail = (code + 4)*I_u (PTAT) and R_L2 of the same resistor
* as the bias generator's R_ptat, A2 = (I_tail/2)*R_L2/(n*U_T) is linear in code and free of U_T and of
* the sheet resistance. The cascode keeps the pair's gds off R_L2 (DR-1).
* Non-inverting: o2p follows o1p (o1p raises M1's current, which drops across o2n's load).
* Figures: ac bench on the whole macro, schematic (docs/design-notes.md names each run).
*
* ports: vdd vss o1p o1n tail vcas o2p o2n
.subckt tg_stage2 vdd vss o1p o1n tail vcas o2p o2n
* pair: W/L = 10000 (1800 um / 0.18 um, 120 fingers of 15 um) keeps code 63 in weak inversion. One-device
* dc sweeps (V_SB = 0.8 V) put the 0.18 um bin ahead of 0.25 to 0.5 um at ss_cold (gm/ID ratio 0.934
* against 0.893 to 0.905 at W/L = 5000). W/L = 5000 gave gmid_ratio 0.906 at ss_cold and a gain drift of
* -0.68 dB from the trim point to ss_cold; W/L = 10000 gives 0.927 and takes 0.08 dB off that drift.
XM1 d1 o1p tail vss sky130_fd_pr__nfet_01v8 w=1800 l=0.18 nf=120 ad=270 as=274.35 pd=1923.6 ps=1963.4
XM2 d2 o1n tail vss sky130_fd_pr__nfet_01v8 w=1800 l=0.18 nf=120 ad=270 as=274.35 pd=1923.6 ps=1963.4
* cascodes: same size as the pair, so the pair's V_DS = (vcas - V(o1))/n, about 0.2 V at tt with vcas from
* stage 1's replica (vds_pair63_v in the ac bench); drains on the far load: the stage is non-inverting.
XM3 o2n vcas d1 vss sky130_fd_pr__nfet_01v8 w=1800 l=0.18 nf=120 ad=270 as=274.35 pd=1923.6 ps=1963.4
XM4 o2p vcas d2 vss sky130_fd_pr__nfet_01v8 w=1800 l=0.18 nf=120 ad=270 as=274.35 pd=1923.6 ps=1963.4
* loads R_L2: 8 short res_high_po segments of 1 um in series per side (8 x 508 Ohm at tt, 27 C).
* Short segments on purpose: the contacts' share of a 1 um segment is 55 %, and the contact resistance has
* a smaller temperature coefficient than the body (R(-40 C)/R(27 C) = 0.984 at l = 1 um, 0.973 at the
* 22.13 um R_ptat; plain ngspice op). R_L2/R_ptat thus rises 1.1 % at -40 C and falls 1.3 % at 85 C, which
* offsets part of the pair's gm/ID*T loss at cold (+0.09 dB at ss_cold). Length: 1 um puts code 63 near
* 24.2 dB at tt before trim, the trim point's centre (tg/trim.py).
XRLP1 vdd rp1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLP2 rp1 rp2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLP3 rp2 rp3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLP4 rp3 rp4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLP5 rp4 rp5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLP6 rp5 rp6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLP7 rp6 rp7 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLP8 rp7 o2p vss sky130_fd_pr__res_high_po_1p41 l=1
XRLN1 vdd rn1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLN2 rn1 rn2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLN3 rn2 rn3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLN4 rn3 rn4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLN5 rn4 rn5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLN6 rn5 rn6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLN7 rn6 rn7 vss sky130_fd_pr__res_high_po_1p41 l=1
XRLN8 rn7 o2n vss sky130_fd_pr__res_high_po_1p41 l=1
.ends tg_stage2
