* Texel-Gain bench harness: the macro as the ADC driver, the microcontroller and the ADC see it.
* Included by every deck; the deck sets the level nodes lpd, lg5..lg0, lt3..lt0 (0 or vdd, with real
* edges where they move) and the input source nodes sp, sn (common mode 0.9 V).
*   - vdd: the measured supply; vsup: the PTAT generator's own supply (DR-9); vdig: the drivers' supply
*   - digital pins through kit standard cells (sky130_fd_sc_hd__buf_2), so edges are real
*   - inputs through 50 ohm per side; outputs loaded by 2 pF of kit MIM per side
.include cells/texel_gain.spice
.include benches/ptat.inc
Vdd vdd 0 {vdd}
Vsup vsup 0 {vdd}
Vdig vdig 0 {vdd}
xptat vsup 0 iref pd tg_ptat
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
Rsp sp inp 50
Rsn sn inn 50
* 2 pF per side: kit MIM, 31.47 um square: 2.00 pF at tt, 2.24 pF with cap high (ss_cold), 1.77 pF with
* cap low (ff_hot) (plain ngspice ac at 1 MHz; 31.3 um gave 1.98 pF at tt)
Xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
Xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xdut vdd 0 inp inn outp outn iref pd g5 g4 g3 g2 g1 g0 t3 t2 t1 t0 texel_gain
