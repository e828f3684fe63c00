Texel-Gain power bench: supply power at code 63, then the settled power-down current and the iref pin's current
* the PTAT model on its own supply stays on in power-down and feeds iref alone
.include benches/harness.inc
.option klu
.param pd_level=0
Vlpd lpd 0 {vdd*pd_level}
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
.save v(vdd) i(Vdd) i(Viref) v(pd) v(iref)
.control
set num_threads=1
* code 63
tran 50n 10u
meas tran i63 avg i(Vdd) from=5u to=10u
meas tran iref63 avg i(Viref) from=5u to=10u
meas tran vdd_v avg v(vdd) from=5u to=10u
let p63_mw = -i63*vdd_v*1e3
let i63_ua = -i63*1e6
let iref_ua = iref63*1e6
set p63 = "$&p63_mw"
set i63 = "$&i63_ua"
set iref_on = "$&iref_ua"

* power-down from its operating point, which the transient after a pd edge reaches within about 0.3 ms
* at ff_hot: the current is averaged over 40 us and its change between the two halves is printed
alterparam pd_level=1
reset
tran 100n 40u
meas tran ipd avg i(Vdd) from=0 to=40u
meas tran ipd1 avg i(Vdd) from=0 to=20u
meas tran ipd2 avg i(Vdd) from=20u to=40u
meas tran irefpd avg i(Viref) from=0 to=40u
meas tran vref_pd avg v(iref) from=0 to=40u
meas tran pd_v avg v(pd) from=0 to=40u
let ipd_ua = -ipd*1e6
let ipd_change_pct = 100*(ipd2/ipd1 - 1)
let iref_pd_ua = irefpd*1e6
let iref_pd_v = vref_pd
echo "p63_mw = $p63"
echo "i63_ua = $i63"
echo "iref_ua = $iref_on"
echo "ipd_ua = $&ipd_ua"
echo "ipd_change_pct = $&ipd_change_pct"
echo "iref_pd_ua = $&iref_pd_ua"
echo "iref_pd_v = $&iref_pd_v"
echo "pd_v = $&pd_v"
.endc
.end
