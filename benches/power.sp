Texel-Gain power bench: supply power at code 63, then power-down current and the iref pin's current
* code 63 until pd rises at 20 us; the vdd pin and the PTAT model's own supply, which feeds iref alone
.include benches/harness.inc
.option klu
Vlpd lpd 0 pwl(0 0 20u 0 20.002u {vdd})
Vlg5 lg5 0 {vdd}
Vlg4 lg4 0 {vdd}
Vlg3 lg3 0 {vdd}
Vlg2 lg2 0 {vdd}
Vlg1 lg1 0 {vdd}
Vlg0 lg0 0 {vdd}
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 0.9
Vsn sn 0 0.9
.save v(vdd) i(Vdd) i(Vsup) v(pd) v(iref)
.control
set num_threads=1
tran 50n 40u
meas tran i63 avg i(Vdd) from=10u to=20u
meas tran ipd avg i(Vdd) from=35u to=40u
meas tran iref63 avg i(Vsup) from=10u to=20u
meas tran irefpd avg i(Vsup) from=35u to=40u
meas tran vdd_v avg v(vdd) from=10u to=20u
meas tran vref_pd avg v(iref) from=35u to=40u
let p63_mw = -i63*vdd_v*1e3
let ipd_ua = -ipd*1e6
let i63_ua = -i63*1e6
let iref_ua = -iref63*1e6
let iref_pd_ua = -irefpd*1e6
let iref_pd_v = vref_pd
echo "p63_mw = $&p63_mw"
echo "i63_ua = $&i63_ua"
echo "ipd_ua = $&ipd_ua"
echo "iref_ua = $&iref_ua"
echo "iref_pd_ua = $&iref_pd_ua"
echo "iref_pd_v = $&iref_pd_v"
.endc
.end
