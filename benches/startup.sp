Texel-Gain startup bench: the tail current at code 63 after the supplies ramp up, and after pd falls
.include benches/harness.inc
.option klu
.param pd_start=0
Vlpd lpd 0 pwl(0 {vdd*pd_start} 1u {vdd*pd_start} 1.002u 0)
Vlg5 lg5 0 {vdd}
Vlg4 lg4 0 {vdd}
Vlg3 lg3 0 {vdd}
Vlg2 lg2 0 {vdd}
Vlg1 lg1 0 {vdd}
Vlg0 lg0 0 {vdd}
* default trim 8 = 1000
Vlt3 lt3 0 {vdd}
Vlt2 lt2 0 0
Vlt1 lt1 0 0
Vlt0 lt0 0 0
Vsp sp 0 0.9
Vsn sn 0 0.9
.save v(vdd) v(iref) v(pd)
.save @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
* the settled tail current, from an operating point
op
let it = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]
set itail_op = "$&it"
let it_ua = 1e6*it
echo "itail_op_ua = $&it_ua"

* power-up: vdd, the generator's supply and the pins from 0 V in 1 us, pd low
alterparam powerup=1
reset
tran 20n 15u
let itail = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]
let vpin = v(iref)
let iop = $itail_op + 0*itail
wrdata startup_powerup.txt itail vpin iop

* wake: from the settled power-down state, pd falls at 1 us
alterparam powerup=0
alterparam pd_start=1
reset
tran 20n 15u
let itail = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xs2.xm2.msky130_fd_pr__nfet_01v8[id]
let vpin = v(iref)
let iop = $itail_op + 0*itail
wrdata startup_wake.txt itail vpin iop
.endc
.end
