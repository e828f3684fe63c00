* tg_stage1: Texel-Gain input stage (architecture.md, tg_stage1 row; DR-3, DR-6, DR-7).
* Source-degenerated NMOS pair with res_high_po loads; R_s between the two sources, one sink per side on vbn,
* so no DC flows in R_s (DR-6). With the pair in weak inversion, 1/gm1 = n*U_T/I1 follows R_ptat under PTAT
* bias, and with the bulk on vss the source node carries the body factor too:
*   A1 = R_L1 / (n*R_s/2 + 1/gm1) = (R_L1/R_s) * 2 / (n*(1 + 2*U_T/(I1*R_s)))
* a resistor ratio, n and a PTAT drop. Non-inverting: o1p follows inp (inp's device drains o1n).
* All resistors are one segment: res_high_po, w = 1.41 um, l = 44 um (about 10.7 kOhm at tt 27 C).
* Figures in comments: plain ngspice runs of tg_bias + tg_stage1 + tg_buffer with benches/ptat.inc, 0.9 V
* input common mode through 50 Ohm per side, 0.4 pF per output (benches b1, n1 in the design run folder).
*
* ports: vdd vss inp inn o1p o1n vbn vcas
.subckt tg_stage1 vdd vss inp inn o1p o1n vbn vcas
* R_L1 = 3 segments in parallel (3.6 kOhm): I1*R_L1 = 0.263 V tt, 0.206 V ss_cold, 0.312 V ff_hot (op)
XRL1p1 vdd o1p vss sky130_fd_pr__res_high_po_1p41 l=44
XRL1p2 vdd o1p vss sky130_fd_pr__res_high_po_1p41 l=44
XRL1p3 vdd o1p vss sky130_fd_pr__res_high_po_1p41 l=44
XRL1n1 vdd o1n vss sky130_fd_pr__res_high_po_1p41 l=44
XRL1n2 vdd o1n vss sky130_fd_pr__res_high_po_1p41 l=44
XRL1n3 vdd o1n vss sky130_fd_pr__res_high_po_1p41 l=44
* pair: w/l = 1400 keeps it at IC about 0.2 at 75 uA: gm/ID = 23.6 /V at tt 27 C (op), 0.85 of the same
* device's gm/ID at 1/1000 of the current (27.8 /V, op at the same V_SB), 0.91 of 26 /V; 0.81 at ss_cold,
* 0.87 at ff_hot. W*L = 350 um^2 per device for flicker (DR-7); 35 fingers of 20 um.
XM1 o1n inp sp vss sky130_fd_pr__nfet_01v8 w=700 l=0.5 nf=35 ad=104.4 as=104.4 pd=730.44 ps=730.44
XM2 o1p inn sn vss sky130_fd_pr__nfet_01v8 w=700 l=0.5 nf=35 ad=104.4 as=104.4 pd=730.44 ps=730.44
* R_s = 7 segments in parallel (1.53 kOhm), so R_L1/R_s = 7/3 exactly in segments. A1 at 10 kHz (ac):
* 7.43 dB tt, 7.26 dB ss_cold, 7.48 dB ff_hot, 7.46 dB ss_hot_low (target 7.4 dB at tt).
XRs1 sp sn vss sky130_fd_pr__res_high_po_1p41 l=44
XRs2 sp sn vss sky130_fd_pr__res_high_po_1p41 l=44
XRs3 sp sn vss sky130_fd_pr__res_high_po_1p41 l=44
XRs4 sp sn vss sky130_fd_pr__res_high_po_1p41 l=44
XRs5 sp sn vss sky130_fd_pr__res_high_po_1p41 l=44
XRs6 sp sn vss sky130_fd_pr__res_high_po_1p41 l=44
XRs7 sp sn vss sky130_fd_pr__res_high_po_1p41 l=44
* sinks: 15 units of tg_bias's mirror (75.7 uA tt, 54.0 ss_cold, 101.3 ff_hot), each its own instance.
* W*L = 810 um^2 (DR-7); w/l = 22.5 sets V_dsat low enough for the 0.25 to 0.34 V at the sources:
* V_DS - V_dsat = 0.146 V tt, 0.142 V ss_cold, 0.137 V ff_hot, 0.102 V ss_hot_low (op). At l = 8 um
* (w/l = 13) ss_hot_low gave 0.037 V. Their noise reaches the input as i_n*R_s: 5.7 uVrms each at tt.
XMs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=6 nf=15 ad=20.88 as=20.88 pd=148.64 ps=148.64
XMs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=6 nf=15 ad=20.88 as=20.88 pd=148.64 ps=148.64
* vcas replica: one segment from vdd on a 1-unit sink (I1/15). One segment is 3*R_L1, so
* k = (1/15)*3 = 0.2 is set by the one resistor length shared with R_L1 and the unit count, nothing else.
* Simulated: vdd - vcas = 55 mV tt, 44 mV ss_cold, 65 mV ff_hot, i.e. k = 0.21 (the replica sink at
* V_DS = 1.6 V carries 5.3 uA for 5.0 uA: output conductance of the l = 6 um unit).
XRr vdd vcas vss sky130_fd_pr__res_high_po_1p41 l=44
XMsr vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
.ends tg_stage1
