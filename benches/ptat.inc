* bench model of the chip's PTAT generator: dVBE = (kT/q) ln 8 across R_ptat, copied out through the
* chip's bias distribution on its own supply vsup; a shared generator, it stays on while the macro is
* powered down
* ptat_scale scales the current; ptat_segments = 1 takes R_ptat as two chains of 21 one-micron segments;
* ptat_dsup is vsup - vdd in the benches; the port ideal at 1 V (ptat_ideal = 1 in the benches)
* replaces the distribution by a current source with a 25 mV knee; ptat_move moves the transistor
* generator's current off the PTAT law by that fraction at 85 C, by minus it at -40 C and linearly
* between, none at 27 C: a generator at the edge of its allowance
.param ptat_scale=1 ptat_segments=0 ptat_ideal=0 ptat_dsup=0 ptat_move=0
.subckt tg_ptat vsup vss iout ideal
Bdvbe ndv vss V = 8.617333e-5*(temper + 273.15)*ln(8)
XRptat ndv nrp vss sky130_fd_pr__res_high_po_1p41 l=22.13  $ one segment: 10.0 uA at tt, 27 C
Vsense nrp vss 0
Xseg ndv nrs vss tg_ptat_segments
Vsense_seg nrs vss 0
Bcore vsup nd I = (1 - v(ideal, vss))*{ptat_scale}*((1 - {ptat_segments})*i(Vsense) + {ptat_segments}*i(Vsense_seg))
+ * (1 + {ptat_move}*(temper - 27)/(temper > 27 ? 58 : 67))

* distribution: the core's NMOS diode and a copy, cascoded so that the core's own current does not move
* with the supply, then the PMOS diode and its copy, L 2, whose output resistance, compliance and reverse
* conduction the macro sees; W/L 20 and 40 at 80 and 160 um^2 keep each copy's mismatch near 1 %
Bcg ncg vss V = v(nd, vss) + 0.2
XMc0 nd ncg nx0 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMn0 nx0 nd vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMn1 nx1 nd vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMc1 pg ncg nx1 vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMp0 pg pg vsup vsup sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=13.92 pd=82.32 ps=98.784
XMp1 iout pg vsup vsup sky130_fd_pr__pfet_01v8 w=80 l=2 nf=8 ad=11.6 as=13.92 pd=82.32 ps=98.784

* ideal output: full current until iout is 0.15 V under vsup, none at vsup
Bout vsup iout I = v(ideal, vss)*{ptat_scale}*((1 - {ptat_segments})*i(Vsense) + {ptat_segments}*i(Vsense_seg))
+ * (1 - exp(-max(v(vsup) - v(iout), 0)/0.025))
.ends tg_ptat
.subckt tg_ptat_segments a b vss
XA a b vss tg_ptat_chain
XB a b vss tg_ptat_chain
.ends tg_ptat_segments

* 21 segments of 1 um: 10.07 uA at tt, 27 C with its twin
.subckt tg_ptat_chain a b vss
XR1 a n1 vss sky130_fd_pr__res_high_po_1p41 l=1
XR2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=1
XR3 n2 n3 vss sky130_fd_pr__res_high_po_1p41 l=1
XR4 n3 n4 vss sky130_fd_pr__res_high_po_1p41 l=1
XR5 n4 n5 vss sky130_fd_pr__res_high_po_1p41 l=1
XR6 n5 n6 vss sky130_fd_pr__res_high_po_1p41 l=1
XR7 n6 n7 vss sky130_fd_pr__res_high_po_1p41 l=1
XR8 n7 n8 vss sky130_fd_pr__res_high_po_1p41 l=1
XR9 n8 n9 vss sky130_fd_pr__res_high_po_1p41 l=1
XR10 n9 n10 vss sky130_fd_pr__res_high_po_1p41 l=1
XR11 n10 n11 vss sky130_fd_pr__res_high_po_1p41 l=1
XR12 n11 n12 vss sky130_fd_pr__res_high_po_1p41 l=1
XR13 n12 n13 vss sky130_fd_pr__res_high_po_1p41 l=1
XR14 n13 n14 vss sky130_fd_pr__res_high_po_1p41 l=1
XR15 n14 n15 vss sky130_fd_pr__res_high_po_1p41 l=1
XR16 n15 n16 vss sky130_fd_pr__res_high_po_1p41 l=1
XR17 n16 n17 vss sky130_fd_pr__res_high_po_1p41 l=1
XR18 n17 n18 vss sky130_fd_pr__res_high_po_1p41 l=1
XR19 n18 n19 vss sky130_fd_pr__res_high_po_1p41 l=1
XR20 n19 n20 vss sky130_fd_pr__res_high_po_1p41 l=1
XR21 n20 b vss sky130_fd_pr__res_high_po_1p41 l=1
.ends tg_ptat_chain
