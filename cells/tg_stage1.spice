* input stage: source-degenerated NMOS pair, resistor loads
.subckt tg_stage1 vdd vss inp inn o1p o1n vbn vcas lin

* lin complement
XMinvn linb lin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp linb lin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_L1, two chains of 14 segments of 1 um a side; lin mode shorts the top 5 of each
XRL1pa1 vdd rl1pa_1 vss sky130_fd_pr__res_high_po_1p41 l=1  $ 1 um segments: same contact share as R_L2
XRL1pa2 rl1pa_1 rl1pa_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa3 rl1pa_2 rl1pa_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa4 rl1pa_3 rl1pa_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa5 rl1pa_4 rl1pa_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa6 rl1pa_5 rl1pa_6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa7 rl1pa_6 rl1pa_7 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa8 rl1pa_7 rl1pa_8 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa9 rl1pa_8 rl1pa_9 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa10 rl1pa_9 rl1pa_10 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa11 rl1pa_10 rl1pa_11 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa12 rl1pa_11 rl1pa_12 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa13 rl1pa_12 rl1pa_13 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pa14 rl1pa_13 o1p vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb1 vdd rl1pb_1 vss sky130_fd_pr__res_high_po_1p41 l=1  $ two chains: 4 times the area for offset
XRL1pb2 rl1pb_1 rl1pb_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb3 rl1pb_2 rl1pb_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb4 rl1pb_3 rl1pb_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb5 rl1pb_4 rl1pb_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb6 rl1pb_5 rl1pb_6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb7 rl1pb_6 rl1pb_7 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb8 rl1pb_7 rl1pb_8 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb9 rl1pb_8 rl1pb_9 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb10 rl1pb_9 rl1pb_10 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb11 rl1pb_10 rl1pb_11 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb12 rl1pb_11 rl1pb_12 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb13 rl1pb_12 rl1pb_13 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pb14 rl1pb_13 o1p vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na1 vdd rl1na_1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na2 rl1na_1 rl1na_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na3 rl1na_2 rl1na_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na4 rl1na_3 rl1na_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na5 rl1na_4 rl1na_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na6 rl1na_5 rl1na_6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na7 rl1na_6 rl1na_7 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na8 rl1na_7 rl1na_8 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na9 rl1na_8 rl1na_9 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na10 rl1na_9 rl1na_10 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na11 rl1na_10 rl1na_11 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na12 rl1na_11 rl1na_12 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na13 rl1na_12 rl1na_13 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1na14 rl1na_13 o1n vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb1 vdd rl1nb_1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb2 rl1nb_1 rl1nb_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb3 rl1nb_2 rl1nb_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb4 rl1nb_3 rl1nb_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb5 rl1nb_4 rl1nb_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb6 rl1nb_5 rl1nb_6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb7 rl1nb_6 rl1nb_7 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb8 rl1nb_7 rl1nb_8 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb9 rl1nb_8 rl1nb_9 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb10 rl1nb_9 rl1nb_10 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb11 rl1nb_10 rl1nb_11 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb12 rl1nb_11 rl1nb_12 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb13 rl1nb_12 rl1nb_13 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nb14 rl1nb_13 o1n vss sky130_fd_pr__res_high_po_1p41 l=1

* lin mode: R_L1' = 9/14 R_L1 holds o1 on I1' + I_d = 23.5 units against 15
XMlpa vdd linb rl1pa_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74  $ 61 ohm at ss_cold: 1.3 % of the 9 segments left
XMlpb vdd linb rl1pb_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMlna vdd linb rl1na_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMlnb vdd linb rl1nb_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* pair; o1p follows inp
XM1 o1n inp sp vss sky130_fd_pr__nfet_01v8 w=1400 l=0.5 nf=70 ad=208.8 as=208.8 pd=1460.9 ps=1460.9  $ W/L 2800: IC < 0.2; W*L 700 um^2 for flicker
XM2 o1p inn sn vss sky130_fd_pr__nfet_01v8 w=1400 l=0.5 nf=70 ad=208.8 as=208.8 pd=1460.9 ps=1460.9

* R_s, two chains of 6 segments between the sources: A1 = 7/3 of a resistor ratio
XRsa1 sp rsa_1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsa2 rsa_1 rsa_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsa3 rsa_2 rsa_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsa4 rsa_3 rsa_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsa5 rsa_4 rsa_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsa6 rsa_5 sn vss sky130_fd_pr__res_high_po_1p41 l=1
XRsb1 sp rsb_1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsb2 rsb_1 rsb_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsb3 rsb_2 rsb_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsb4 rsb_3 rsb_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsb5 rsb_4 rsb_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsb6 rsb_5 sn vss sky130_fd_pr__res_high_po_1p41 l=1

* one sink a side, no DC in R_s
XMs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=6 nf=15 ad=20.88 as=20.88 pd=148.64 ps=148.64  $ 15 mirror units; W*L 810 um^2 for noise, W/L 22.5 for headroom
XMs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=135 l=6 nf=15 ad=20.88 as=20.88 pd=148.64 ps=148.64

* lin mode: 5 more units a side, I1' = 20 units, for stage 1's linear range; switched in the drain, gates stay on vbn
XMs1x spx vbn vss vss sky130_fd_pr__nfet_01v8 w=45 l=6 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74  $ 5 mirror units
XMs2x snx vbn vss vss sky130_fd_pr__nfet_01v8 w=45 l=6 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
XMw1 sp lin spx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32  $ 3 mV at 25 uA
XMw2 sn lin snx vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* vcas replica: 3 R_L1 on I1/15, k = 0.2 of R_L1's drop
XRr vdd vcas vss sky130_fd_pr__res_high_po_1p41 l=44  $ 44 um: 3 R_L1
XMsr vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ one mirror unit
.ends tg_stage1
