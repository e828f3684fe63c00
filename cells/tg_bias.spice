* tg_bias: Texel-Gain bias mirror and distribution (architecture.md, tg_bias row; DR-6, DR-9).
* iref (PTAT, sunk by the macro) enters a self-biased cascoded NMOS diode: vbn is the sink gate line,
* vbc = vbn + iref*Rb the cascode gate line, both from the one branch (no second diode, no start-up loop).
* A cascoded copy feeds a PMOS diode whose 1:1 mirror sources idac into tg_dac. pd = 1 opens the iref path,
* parks iref to vss, pulls vbn/vbc to vss and the PMOS gate line to vdd.
* Unit of the NMOS mirror family: w = 9 um, l = 6 um per 5 uA at tt 27 C (one current density for every sink
* on vbn: this diode 2 units, stage-1 sink 15, buffer sink 10, vcas replica 1).
* Figures in comments are from plain ngspice op runs of tg_bias + tg_stage1 + tg_buffer with benches/ptat.inc
* (bench b1 in the design run folder) at tt, ss_cold, ff_hot and ss_hot_low; none is from signoff.
*
* ports: vdd vss iref pd vbn vbc idac
.subckt tg_bias vdd vss iref pd vbn vbc idac
* pd complement. l = 1 um: at l = 0.15 um the off PMOS leaked 97 nA at ff_hot with pd high (op run);
* at l = 1 um the three blocks draw 1.1 nA from vdd (ff_hot, op and tran).
XMinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* iref path switch: transmission gate, since vbc sits 0.87 to 0.96 V and an NMOS alone does not turn on
* there at ss_cold. Drop at 10 uA: 8 mV tt; V(iref) = 0.90 V tt, 1.05 V ss_cold (limit vdd - 0.3 = 1.32 V).
XMtgn vbc pdb iref vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMtgp vbc pd iref vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* Rb: 86 um of res_high_po (about 20 kOhm), iref*Rb = 0.20 V at tt (PTAT times R: about corner-free). It
* lifts vbc so that every cascoded sink's bottom device keeps V_DS - V_dsat = 0.065 to 0.09 V at ss_cold,
* tt, ff_hot, ss_hot_low (this diode and the buffer sinks), and leaves Mc0 saturated (0.32 to 0.50 V).
XRb vbc vbn vss sky130_fd_pr__res_high_po_1p41 l=86
* Mc0: cascode of the diode, same density as the buffer's cascodes (w/l = 40 per 10 uA).
XMc0 vbn vbc nx0 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* Mn0: 2 units (10 uA). l = 6 um: mirror error from the sinks' different V_DS stays under 1 % (stage-1
* sinks carry 75.7 uA for 7.5 x 10.0 uA at tt).
XMn0 nx0 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
* cascoded copy, 2 units, into the PMOS diode: 10.0 uA at tt
XMn1 nx1 vbn vss vss sky130_fd_pr__nfet_01v8 w=18 l=6 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMc1 vpg vbc nx1 vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* PMOS diode and its 1:1 copy, separate instances. l = 2 um for output resistance; w = 20 um keeps
* V_dsat = 0.12 V at ss_cold: with idac held at 1.3 V, V_SD - V_dsat = 0.20 V and 6.94 uA (ss_cold);
* into 0.8 V: 9.98 uA tt, 7.03 uA ss_cold, 13.45 uA ff_hot against iref 10.0, 7.08, 13.45 uA.
XMp0 vpg vpg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMp1 idac vpg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* power down: iref parked by its own switch, gate lines pulled off (small switches: they only hold nodes)
XMpk iref pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqc vbc pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMqp vpg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tg_bias
