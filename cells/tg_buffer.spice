* tg_buffer: Texel-Gain output buffers (architecture.md, tg_buffer row; DR-5).
* Two NMOS source followers, each in its own deep n-well with its body on its source (no gmb), so the gain is
* gm/(gm + gds + g_sink). The p-well/deep-n-well junction of each follower (p-well on the source, deep
* n-well on vdd) is not a device here: the kit's diode subcircuits for it (pw2dn, and pw2nd_05v5) carry a
* series resistance of 9e-10 Ohm that makes ngspice lose KCL by microamperes (9 uA of the follower's
* 50 uA went missing through pw2dn at tt; docs/design-notes.md). Its capacitance, 85 fF at 0.9 V reverse
* for the 240 um^2, 62 um well below (the kit diode's cd, op at tt), stands in texel_gain's estimates.
* Figures in comments: plain ngspice runs with o2 at vdd - 0.3 V through 3.55 kOhm (stage 2's load) and
* 2 pF kit MIM per output (bench b1 in the design run folder; ss_hot_low with o2 at vdd - 0.35 V).
*
* ports: vdd vss o2p o2n outp outn vbn vbc
.subckt tg_buffer vdd vss o2p o2n outp outn vbn vbc
* follower: w/l = 200 puts it near weak inversion (gm/ID = 20.9 /V tt, 25.1 /V ss_cold): gain -0.07 dB
* at every corner run, -3 dB at 90 MHz tt, 67 MHz ss_cold, 117 MHz ff_hot with 2 pF (ac).
* 10 fingers of 10 um.
XMfp vdd o2p outp outp sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
* p-well of the follower: about 15 um x 16 um with its tap inside the deep n-well.
* cascoded sink on vbn/vbc: bottom 10 units of tg_bias's mirror (50.05 uA tt, 35.5 ss_cold, 67.2 ff_hot),
* cascode at the bias cascode's density. V_DS - V_dsat, bottom / cascode: 0.081 / 0.59 V tt,
* 0.065 / 0.45 V ss_cold, 0.090 / 0.74 V ff_hot, 0.081 / 0.29 V ss_hot_low with o2 at vdd - 0.35 V (op).
XMcp outp vbc nbp vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMbp nbp vbn vss vss sky130_fd_pr__nfet_01v8 w=90 l=6 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48
* the other side, same sizes, its own instances
XMfn vdd o2n outn outn sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMcn outn vbc nbn vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
XMbn nbn vbn vss vss sky130_fd_pr__nfet_01v8 w=90 l=6 nf=10 ad=13.05 as=15.66 pd=92.9 ps=111.48
.ends tg_buffer
