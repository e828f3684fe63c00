* the macro as the ADC driver, the microcontroller and the ADC see it
* operating points start at gmin stepping: with the pin buffers and the PTAT model, direct Newton fails at
* ff_hot and in mismatch samples, and each failed attempt costs 100 iterations
.option noopiter
.include cells/texel_gain.spice
.include benches/ptat.inc
* measured supply; the PTAT model and the pin drivers have their own
* lin = 1 runs the linearizer mode; lin_at is when lin changes to the other level (after any run's end unless a bench sets it)
.param lin=0 lin_at=1
Vllin llin 0 dc {vdd*lin} pwl(0 {vdd*lin} {lin_at} {vdd*lin} {lin_at + 2n} {vdd*(1 - lin)})
* powerup = 1 ramps the three supplies from 0 V in the first microsecond of a transient
.param powerup=0
Vdd vdd 0 dc {vdd} pwl(0 {vdd*(1 - powerup)} 1u {vdd})
Vsup vsup 0 dc {vdd + ptat_dsup} pwl(0 {(vdd + ptat_dsup)*(1 - powerup)} 1u {vdd + ptat_dsup})
Vptat_ideal ptat_ideal 0 {ptat_ideal}
Vdig vdig 0 dc {vdd} pwl(0 {vdd*(1 - powerup)} 1u {vdd})
xptat vsup 0 irefs ptat_ideal tg_ptat
* the iref pin's current
Viref irefs iref 0
* digital pins through kit buffers, for real edges
Xbpd lpd 0 0 vdig vdig pd sky130_fd_sc_hd__buf_2
Xbg5 lg5 0 0 vdig vdig g5 sky130_fd_sc_hd__buf_2
Xbg4 lg4 0 0 vdig vdig g4 sky130_fd_sc_hd__buf_2
Xbg3 lg3 0 0 vdig vdig g3 sky130_fd_sc_hd__buf_2
Xbg2 lg2 0 0 vdig vdig g2 sky130_fd_sc_hd__buf_2
Xbg1 lg1 0 0 vdig vdig g1 sky130_fd_sc_hd__buf_2
Xbg0 lg0 0 0 vdig vdig g0 sky130_fd_sc_hd__buf_2
Xbt3 lt3 0 0 vdig vdig t3 sky130_fd_sc_hd__buf_2
Xbt2 lt2 0 0 vdig vdig t2 sky130_fd_sc_hd__buf_2
Xbt1 lt1 0 0 vdig vdig t1 sky130_fd_sc_hd__buf_2
Xbt0 lt0 0 0 vdig vdig t0 sky130_fd_sc_hd__buf_2
Xblin llin 0 0 vdig vdig lin sky130_fd_sc_hd__buf_2
* 50 ohm source
Rsp sp inp 50
Rsn sn inn 50
* ADC sampling capacitor, 2 pF per side
Xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47  $ 31.47 um square: 2.00 pF at tt
Xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdut vdd 0 inp inn outp outn iref pd g5 g4 g3 g2 g1 g0 t3 t2 t1 t0 lin texel_gain
