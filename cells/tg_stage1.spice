* input stage: source-degenerated NMOS pair, resistor loads
.subckt tg_stage1 vdd vss inp inn o1p o1n vbn vcas

* R_L1, 7 segments of 1 um a side
XRL1p1 vdd lp1 vss sky130_fd_pr__res_high_po_1p41 l=1  $ 1 um segments: same contact share as R_L2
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

* pair; o1p follows inp
XM1 o1n inp sp vss sky130_fd_pr__nfet_01v8 w=1400 l=0.5 nf=70 ad=208.8 as=208.8 pd=1460.9 ps=1460.9  $ W/L 2800: IC < 0.2; W*L 700 um^2 for flicker
XM2 o1p inn sn vss sky130_fd_pr__nfet_01v8 w=1400 l=0.5 nf=70 ad=208.8 as=208.8 pd=1460.9 ps=1460.9

* R_s, 3 segments between the sources: A1 = 7/3 of a resistor ratio
XRs1 sp rs1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRs2 rs1 rs2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRs3 rs2 sn vss sky130_fd_pr__res_high_po_1p41 l=1

* one sink a side, no DC in R_s
XMs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=6 nf=15 ad=20.88 as=20.88 pd=148.64 ps=148.64  $ 15 mirror units; W*L 810 um^2 for noise, W/L 22.5 for headroom
XMs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=6 nf=15 ad=20.88 as=20.88 pd=148.64 ps=148.64

* vcas replica: 3 R_L1 on I1/15, k = 0.2 of R_L1's drop
XRr vdd vcas vss sky130_fd_pr__res_high_po_1p41 l=44  $ 44 um: 3 R_L1
XMsr vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ one mirror unit
.ends tg_stage1
