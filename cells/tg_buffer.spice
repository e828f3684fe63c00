* output buffers: NMOS source followers in deep n-well, body on source
.subckt tg_buffer vdd vss o2p o2n outp outn vbn vbc

* followers; the p-well to deep n-well junction stands as a capacitor in the top
XMfp vdd o2p outp outp sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ W/L 200 near WI: -0.07 dB
XMfn vdd o2n outn outn sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

* cascoded sinks on vbn and vbc
XMcp outp vbc nbp vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48  $ bias cascode's density
XMbp nbp vbn vss vss sky130_fd_pr__nfet_01v8 w=90 l=6 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48  $ 10 mirror units, 50 uA
XMcn outn vbc nbn vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMbn nbn vbn vss vss sky130_fd_pr__nfet_01v8 w=90 l=6 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48
.ends tg_buffer
