* bias: cascoded NMOS mirror on iref, distribution, power-down
.subckt tg_bias vdd vss iref pd vbn vbc vbnb vbcb idac

* pd complement
XMinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 1: 97 nA leak at 0.15
XMinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* iref path switch; an NMOS stays off at ss_cold with vbc near 0.9 V
XMtgp vbc pd iref vdd sky130_fd_pr__pfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ L 0.3: off, it leaks nA from a live iref

* cascoded diode on iref alone: vbc = vbn + iref*Rb
XRb vbc vbn vss sky130_fd_pr__res_high_po_1p41 l=86  $ 0.2 V: sinks keep 65 mV over vdsat
XMc0 vbn vbc nx0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ W/L 40 per 10 uA
XMn0 nx0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ 2 units of 9/6 per 5 uA; L 6 for output resistance

* cascoded copy into the PMOS diode
XMn1 nx1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMc1 vpg vbc nx1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS diode and its 1:1 copy, idac
XMp0 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ vdsat 0.12 V at ss_cold; L 2 for output resistance
XMp1 idac vpg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* the buffer's own cascoded diode on a third copy: the outputs' common-mode steps stay out of vbn and idac
XMp2 vbcb vpg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 1:1, 10 uA like idac
XRbb vbcb vbnb vss sky130_fd_pr__res_high_po_1p41 l=86  $ as Rb: the same cascode bias
XMcb vbnb vbcb nxb vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMnb nxb vbnb vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16  $ the bias diode's size and current

* power-down: iref parked at vdd, where a source from the supply gives no current; gate lines off
XMpk iref pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the node only; L 0.5 for low leakage
XMqn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqc vbc pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqp vpg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqnb vbnb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqcb vbcb pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tg_bias
