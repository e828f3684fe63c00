* bench model of the chip's PTAT generator: dVBE = (kT/q) ln 8 across R_ptat, pushed into iout from
* its own supply and switched off by pd
.subckt tg_ptat vsup vss iout pd
Bdvbe ndv vss V = 8.617333e-5*(temper + 273.15)*ln(8)
XRptat ndv nrp vss sky130_fd_pr__res_high_po_1p41 l=22.13  $ the loads' resistor; 10.0 uA at tt, 27 C
Vsense nrp vss 0
* off above half the supply on pd; full current until iout is 0.15 V under vsup
Bout vsup iout I = i(Vsense)*(1 - 1/(1 + exp(-(v(pd) - 0.5*v(vsup))/0.03)))
+ * (1 - exp(-max(v(vsup) - v(iout), 0)/0.025))
.ends tg_ptat
