* bias: cascoded NMOS mirror on iref, distribution, power-down
.subckt tg_bias vdd vss iref pd vbn vbc idac

* pd complement
XMinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L 1: 97 nA leak at 0.15
XMinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* iref path switch; an NMOS alone stays off at ss_cold with vbc near 0.9 V
XMtgn vbc pdb iref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 8 mV drop at 10 uA
XMtgp vbc pd iref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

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

* power-down: iref parked, gate lines off
XMpk iref pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds nodes only
XMqn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqc vbc pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqp vpg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tg_bias
