* variable stage: weak-inversion pair on the DAC tail, cascoded, resistor loads
.subckt tg_stage2 vdd vss o1p o1n tail vcas o2p o2n

* pair; o2p follows o1p
XM1 d1 o1p tail vss sky130_fd_pr__nfet_01v8 w=1800 l=0.18 nf=120 ad=270 as=274.35 pd=1923.6 ps=1963.4  $ W/L 10000 keeps code 63 in WI
XM2 d2 o1n tail vss sky130_fd_pr__nfet_01v8 w=1800 l=0.18 nf=120 ad=270 as=274.35 pd=1923.6 ps=1963.4

* cascodes, gate vcas from stage 1's replica
XM3 o2n vcas d1 vss sky130_fd_pr__nfet_01v8 w=1800 l=0.18 nf=120 ad=270 as=274.35 pd=1923.6 ps=1963.4  $ pair's size: its V_DS about 0.2 V
XM4 o2p vcas d2 vss sky130_fd_pr__nfet_01v8 w=1800 l=0.18 nf=120 ad=270 as=274.35 pd=1923.6 ps=1963.4

* R_L2, 8 segments of 1 um a side
XRLP1 vdd rp1 vss sky130_fd_pr__res_high_po_1p41 l=1  $ 1 um segments: contact tc offsets the drift to cold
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
