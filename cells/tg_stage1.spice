* input stage: source-degenerated NMOS pair, resistor loads
.subckt tg_stage1 vdd vss inp inn o1p o1n vbn vcas lin

* lin complement
XMinvn linb lin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp linb lin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* R_L1, three chains of 14 segments of 1 um a side; lin mode shorts the top 5 of each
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
XRL1pb1 vdd rl1pb_1 vss sky130_fd_pr__res_high_po_1p41 l=1  $ three chains: R_L1 low for noise, 9 times one chain's area for offset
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
XRL1pc1 vdd rl1pc_1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc2 rl1pc_1 rl1pc_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc3 rl1pc_2 rl1pc_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc4 rl1pc_3 rl1pc_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc5 rl1pc_4 rl1pc_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc6 rl1pc_5 rl1pc_6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc7 rl1pc_6 rl1pc_7 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc8 rl1pc_7 rl1pc_8 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc9 rl1pc_8 rl1pc_9 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc10 rl1pc_9 rl1pc_10 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc11 rl1pc_10 rl1pc_11 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc12 rl1pc_11 rl1pc_12 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc13 rl1pc_12 rl1pc_13 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1pc14 rl1pc_13 o1p vss sky130_fd_pr__res_high_po_1p41 l=1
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
XRL1nc1 vdd rl1nc_1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc2 rl1nc_1 rl1nc_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc3 rl1nc_2 rl1nc_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc4 rl1nc_3 rl1nc_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc5 rl1nc_4 rl1nc_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc6 rl1nc_5 rl1nc_6 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc7 rl1nc_6 rl1nc_7 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc8 rl1nc_7 rl1nc_8 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc9 rl1nc_8 rl1nc_9 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc10 rl1nc_9 rl1nc_10 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc11 rl1nc_10 rl1nc_11 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc12 rl1nc_11 rl1nc_12 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc13 rl1nc_12 rl1nc_13 vss sky130_fd_pr__res_high_po_1p41 l=1
XRL1nc14 rl1nc_13 o1n vss sky130_fd_pr__res_high_po_1p41 l=1

* lin mode: R_L1' = 9/14 R_L1 holds o1 on I1' + I_d = 35.25 units against 22.5
XMlpa vdd linb rl1pa_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74  $ 61 ohm at ss_cold: 1.3 % of the chain's 9 segments left
XMlpb vdd linb rl1pb_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMlpc vdd linb rl1pc_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMlna vdd linb rl1na_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMlnb vdd linb rl1nb_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMlnc vdd linb rl1nc_5 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74

* pair; o1p follows inp
XM1 o1n inp sp vss sky130_fd_pr__nfet_01v8 w=2100 l=0.5 nf=105 ad=307.4 as=307.4 pd=2150.74 ps=2150.74  $ W/L 4200: IC < 0.2; W*L 1050 um^2 for flicker
XM2 o1p inn sn vss sky130_fd_pr__nfet_01v8 w=2100 l=0.5 nf=105 ad=307.4 as=307.4 pd=2150.74 ps=2150.74

* R_s, three chains of 6 segments between the sources: A1 = 7/3 of a resistor ratio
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
XRsc1 sp rsc_1 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsc2 rsc_1 rsc_2 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsc3 rsc_2 rsc_3 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsc4 rsc_3 rsc_4 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsc5 rsc_4 rsc_5 vss sky130_fd_pr__res_high_po_1p41 l=1
XRsc6 rsc_5 sn vss sky130_fd_pr__res_high_po_1p41 l=1

* one sink a side, no DC in R_s
XMs1 sp vbn vss vss sky130_fd_pr__nfet_01v8 w=201.6 l=6 nf=15 ad=31.1808 as=31.1808 pd=219.68 ps=219.68  $ 22.5 mirror units (13.44 um fingers for the narrow-width effect); W*L 1210 um^2 for noise
XMs2 sn vbn vss vss sky130_fd_pr__nfet_01v8 w=201.6 l=6 nf=15 ad=31.1808 as=31.1808 pd=219.68 ps=219.68

* lin mode: 7.5 more units a side, I1' = 30 units, for stage 1's linear range; switched in the drain, gates stay on vbn
XMs1x spx vbn vss vss sky130_fd_pr__nfet_01v8 w=67.2 l=6 nf=5 ad=11.6928 as=11.6928 pd=82.38 ps=82.38  $ 7.5 mirror units, as the sink
XMs2x snx vbn vss vss sky130_fd_pr__nfet_01v8 w=67.2 l=6 nf=5 ad=11.6928 as=11.6928 pd=82.38 ps=82.38
XMw1 sp lin spx vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32  $ 3 mV at 37.5 uA
XMw2 sn lin snx vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=2 ad=2.175 as=4.35 pd=16.16 ps=32.32

* vcas replica: 4.5 R_L1 on I1/22.5, k = 0.2 of R_L1's drop
XRr vdd vcas vss sky130_fd_pr__res_high_po_1p41 l=44  $ 44 um: 4.5 R_L1
XMsr vcas vbn vss vss sky130_fd_pr__nfet_01v8 w=9 l=6 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  $ one mirror unit
.ends tg_stage1
