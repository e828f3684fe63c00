* linearizer: diode-connected pair on stage 1's loads, its tail a switched cascoded copy of the untrimmed reference
.subckt tg_lin vdd vss o1p o1n vbn vbc lin

* lin complement
XMinvn linb lin vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMinvp linb lin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* diodes drawn like the stage-2 pair: its L, weak inversion like it, body at vss, so n tracks
XMd1 o1p o1p ds vss sky130_fd_pr__nfet_01v8 w=2430 l=0.18 nf=162 ad=364.5 as=368.8 pd=2597 ps=2639  $ the pair's L, body at vss: gm/I_D 27 against its 26.3; W*L 437 um^2 for flicker
XMd2 o1n o1n ds vss sky130_fd_pr__nfet_01v8 w=2430 l=0.18 nf=162 ad=364.5 as=368.8 pd=2597 ps=2639

* tail 2 I_d: 7 mirror units on vbn, cascoded; common mode, so its noise stays out of the signal
XMc ds lc nt vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=7 ad=11.6 as=11.6 pd=41.16 ps=41.16  $ W/L 40 per 10 uA, as the bias cascodes
XMt nt vbn vss vss sky130_fd_pr__nfet_01v8 w=63 l=6 nf=7 ad=10.44 as=10.44 pd=74.32 ps=74.32  $ 7 mirror units of 9/6: 35 uA at 27 C

* normal mode holds the joined source at vdd, so the diodes rest at V_GS = 0 and no node floats
XMh ds lin vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ held hard: a weak hold leaves the op to the transient fallback

* the cascode gate follows vbc in lin mode and rests at vss otherwise
XMgn vbc lin lc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgp vbc linb lc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgo lc linb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends tg_lin
