* tg_stage1: Texel-Gain input stage (architecture.md, tg_stage1 row; DR-3, DR-6, DR-7).
* Source-degenerated NMOS pair with res_high_po loads; R_s between the two sources, one sink per side on vbn,
* so no DC flows in R_s (DR-6). With the pair in weak inversion, 1/gm1 = n*U_T/I1 follows R_ptat under PTAT
* bias, and with the bulk on vss the source node carries the body factor too:
*   A1 = R_L1 / (n*R_s/2 + 1/gm1) = (R_L1/R_s) * 2 / (n*(1 + 2*U_T/(I1*R_s)))
* a resistor ratio, n and a PTAT drop. Non-inverting: o1p follows inp (inp's device drains o1n).
* R_L1 and R_s are built from one segment, res_high_po, w = 1.41 um, l = 1 um (508 Ohm at tt 27 C), in series:
* R_L1 = 7 segments, R_s = 3, so R_L1/R_s = 7/3 in segments. Short segments carry the same contact share as
* stage 2's loads, whose temperature coefficient differs from R_ptat's (tg_stage2's note); here it raises
* R_L1/R_ptat and R_s/R_ptat alike, and takes part of the 1/gm1 drift at cold out of A1.
* Figures in comments: plain ngspice runs of tg_bias + tg_stage1 + tg_buffer with benches/ptat.inc, 0.9 V
* input common mode through 50 Ohm per side, 0.4 pF per output (first cut: W = 700 um, one 44 um segment
* per resistor, 3 in parallel for R_L1 and 7 for R_s), unless they name the macro's ac bench.
*
* ports: vdd vss inp inn o1p o1n vbn vcas
.subckt tg_stage1 vdd vss inp inn o1p o1n vbn vcas
* R_L1 = 7 segments in series (3.56 kOhm): I1*R_L1 = 0.263 V tt, 0.206 V ss_cold, 0.312 V ff_hot (first cut, op)
XRL1p1 vdd lp1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1p2 lp1 lp2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1p3 lp2 lp3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1p4 lp3 lp4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1p5 lp4 lp5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1p6 lp5 lp6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1p7 lp6 o1p vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1n1 vdd ln1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1n2 ln1 ln2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1n3 ln2 ln3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1n4 ln3 ln4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1n5 ln4 ln5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1n6 ln5 ln6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1n7 ln6 o1n vss sky130_fd_pr__res_high_po_1p41 l=1
* pair: w/l = 2800 (70 fingers of 20 um, L = 0.5 um) keeps it below IC 0.2 at 75 uA. The first cut's
* w/l = 1400 had gm/ID = 23.6 /V at tt 27 C, 0.85 of its deep weak-inversion value (0.81 at ss_cold), and
* A1 fell 0.19 dB from 27 C to -40 C; doubling W took 0.05 dB off the macro's drift to ss_cold (ac bench).
* W*L = 700 um^2 per device for flicker (DR-7: at least 350).
XM1 o1n inp sp vss sky130_fd_pr__nfet_01v8 w=1400 l=0.5 nf=70 ad=208.8 as=208.8 pd=1460.9 ps=1460.9
XM2 o1p inn sn vss sky130_fd_pr__nfet_01v8 w=1400 l=0.5 nf=70 ad=208.8 as=208.8 pd=1460.9 ps=1460.9
* R_s = 3 segments in series (1.52 kOhm). A1 at 10 kHz, first cut (ac): 7.43 dB tt, 7.26 dB ss_cold, 7.48 dB
* ff_hot (target 7.4 dB at tt); with this pair and these segments 7.63 dB at tt (macro ac bench).
XRs1 sp rs1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRs2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRs3 rs2 sn vss sky130_fd_pr__res_high_po_1p41 l=1
* sinks: one instance per side, 15 units of tg_bias's mirror in size (75.7 uA tt, 54.0 ss_cold, 101.3 ff_hot).
* W*L = 810 um^2 (DR-7); w/l = 22.5 sets V_dsat low enough for the 0.25 to 0.34 V at the sources:
* V_DS - V_dsat = 0.146 V tt, 0.142 V ss_cold, 0.137 V ff_hot, 0.102 V ss_hot_low (op). At l = 8 um
* (w/l = 13) ss_hot_low gave 0.037 V. Their noise reaches the input as i_n*R_s: 5.7 uVrms each at tt.
XMs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=6 nf=15 ad=20.88 as=20.88 pd=148.64 ps=148.64
XMs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=6 nf=15 ad=20.88 as=20.88 pd=148.64 ps=148.64
* vcas replica: one 44 um segment (10.7 kOhm, 3*R_L1) from vdd on a 1-unit sink (I1/15), so
* k = (1/15)*3 = 0.2 of R_L1's drop; its temperature coefficient follows R_ptat's, not R_L1's (no matter:
* vcas only sets the pair's V_DS, printed by the ac bench).
* Simulated: vdd - vcas = 55 mV tt, 44 mV ss_cold, 65 mV ff_hot, i.e. k = 0.21 (the replica sink at
* V_DS = 1.6 V carries 5.3 uA for 5.0 uA: output conductance of the l = 6 um unit).
XRr vdd vcas vss sky130_fd_pr__res_high_po_1p41 l=44
XMsr vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
.ends tg_stage1
