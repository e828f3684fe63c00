* linearizer: diode-connected pair on stage 1's loads, its tail a switched cascoded copy of the untrimmed reference
.subckt tg_lin vdd vss o1p o1n vbn vbc lin

* lin complement
XMinvn linb lin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp linb lin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diodes drawn like the stage-2 pair: its L, weak inversion like it, body at vss, so n tracks
XMd1 o1p o1p ds vss sky130_fd_pr__nfet_01v8 w=3645 l=0.18 nf=243 ad=530.7 as=530.7 pd=3730.76 ps=3730.76  $ the pair's L, body at vss: gm/I_D 27 against its 26.3; W*L 656 um^2 for flicker
XMd2 o1n o1n ds vss sky130_fd_pr__nfet_01v8 w=3645 l=0.18 nf=243 ad=530.7 as=530.7 pd=3730.76 ps=3730.76

* tail 2 I_d: 10.5 mirror units on vbn, cascoded; common mode, so its noise stays out of the signal
XMc ds lc nt vss sky130_fd_pr__nfet_01v8 w=105 l=0.5 nf=7 ad=17.4 as=17.4 pd=122.32 ps=122.32  $ W/L 40 per 10 uA, as the bias cascodes
XMt nt vbn vss vss sky130_fd_pr__nfet_01v8 w=94.08 l=6 nf=7 ad=15.5904 as=15.5904 pd=109.84 ps=109.84  $ 10.5 mirror units, fingers as stage 1's sinks: 52.5 uA at 27 C

* normal mode holds the joined source at vdd, so the diodes rest at V_GS = 0 and no node floats
XMh ds lin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ held hard: a weak hold leaves the op to the transient fallback

* the cascode gate follows vbc in lin mode and rests at vss otherwise
XMgn vbc lin lc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp vbc linb lc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgo lc linb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tg_lin
