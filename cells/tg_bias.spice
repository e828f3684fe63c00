* bias: low-voltage cascoded NMOS mirror on iref, cascoded PMOS distribution, power-down
.subckt tg_bias vdd vss iref pd vbn vbc vbnb vbcb idac

* pd complement
XMinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 1: 97 nA leak at 0.15
XMinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* iref in through a low-drop switch to a wide-swing cascoded diode: iref sits at V_GS of Mn0
XMsw iref pdb vbn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32  $ 20 mV at ss_cold; opens in pd
XMc0 vbn vbc nx0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ W/L 40 per 10 uA
XMn0 nx0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ 2 units of 9/6 per 5 uA; L 6 for output resistance

* cascode bias on its own branch, fed by an uncascoded copy so that no state without current exists
XMns vps vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMps vps vps vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMpb vbc vps vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XRb vbc vbx vss sky130_fd_pr__res_high_po_1p41 l=86  $ 0.2 V: sinks keep 65 mV over vdsat
XMcx vbx vbc nxx vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMnx nxx vbx vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ Mn0's twin: vbx follows vbn

* cascoded copy into the PMOS distribution
XMn1 nx1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMc1 vpc vbc nx1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS diode and its 1:1 copies, cascoded from vpc = vpg - 0.25 V, so that their V_DS does not follow vdd
XRp vpg vpc vss sky130_fd_pr__res_high_po_1p41 l=107  $ 0.25 V: copies and cascodes share 0.53 V at ss_hot_low
XMp0 xp0 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ low threshold: vpg 0.8 V at ss_cold leaves room for the cascode; W/L 20
XMpc0 vpg vpc xp0 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=13.92 pd=82.32 ps=98.784  $ W/L 40, L 2 for output resistance
XMp1 xp1 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMpc1 idac vpc xp1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=13.92 pd=82.32 ps=98.784

* wake: a copy of four units charges idac while it is low; off once idac settles and in power-down
XMwc charge vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.6 as=13.92 pd=82.32 ps=98.784  $ about four units
XMws idac idac_lowb charge vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regular threshold: 10 fA off at ff_hot
XMwr idac_low vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.2 l=2 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98  $ an XMp0 finger, 9.2 wide: trips 32 mV under idac at ss_cold, trim 0
XMwd idac_low idac vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=7 m=7  $ trim-leg device: the trip follows idac over the corners
XMwin idac_lowb idac_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwip idac_lowb idac_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwq idac_low pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the buffer's own cascoded diode on a third copy: the outputs' common-mode steps stay out of vbn and idac
XMp2 xp2 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ 1:1, 10 uA like idac
XMpc2 vbcb vpc xp2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=13.92 pd=82.32 ps=98.784
XRbb vbcb vbnb vss sky130_fd_pr__res_high_po_1p41 l=86  $ as Rb: the same cascode bias
XMcb vbnb vbcb nxb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMnb nxb vbnb vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ the bias diode's size and current

* power-down: the iref path opens; every gate line off
XMqn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqc vbc pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqs vps pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqp vpg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqnb vbnb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqcb vbcb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tg_bias
