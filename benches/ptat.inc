* Texel-Gain bench model of the chip's PTAT bias generator (architecture.md, "Bench model of the chip's
* PTAT generator"; DR-9). It stands outside the macro: it draws from its own supply vsup (never from the
* measured vdd) and powers down with the macro (pd high gates its output off).
*
*   dVBE  = (k*T/q)*ln(8)                       B-source, T from the corner's temperature
*   I_ptat = dVBE / R_ptat                      R_ptat: res_high_po, w = 1.41 um, the macro's own resistor
*                                                kind, so I*R drops inside the macro are corner-free
*   R_ptat = 22.13 um of res_high_po_1p41       5.375 kOhm at tt, 27 C: 10.0 uA (run: plain ngspice op
*                                                at tt, 27 C; 22 um gave 5.345 kOhm, 22.5 um 5.460 kOhm)
* The copy into iref is pushed from vsup; it is switched off by pd and has the compliance of a real
* PMOS mirror output (it fades over the last 0.15 V below vsup), so a parked or open iref cannot run away.
*
* ports: vsup  its own supply (the bench ties a separate source at the corner's vdd)
*        vss   ground
*        iout  current output, into the macro's iref pin
*        pd    the macro's power-down level (high = off)
.subckt tg_ptat vsup vss iout pd
Bdvbe ndv vss V = 8.617333e-5*(temper + 273.15)*ln(8)
XRptat ndv nrp vss sky130_fd_pr__res_high_po_1p41 l=22.13
Vsense nrp vss 0
* off above half the supply on pd; compliance: full current until iout is 0.15 V under vsup
Bout vsup iout I = i(Vsense)*(1 - 1/(1 + exp(-(v(pd) - 0.5*v(vsup))/0.03)))
+ * (1 - exp(-max(v(vsup) - v(iout), 0)/0.025))
.ends tg_ptat
