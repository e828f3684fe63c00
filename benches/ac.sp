Texel-Gain ac bench: gain at codes 0, 32, 63 (default trim), bandwidth, weak inversion, headroom, in the mode the run sets
.include benches/harness.inc
.option klu
Vlpd lpd 0 0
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
Vsp sp 0 dc 0.9 ac 0.5
Vsn sn 0 dc 0.9 ac -0.5
.save v(outp) v(outn) v(inp) v(inn) v(sp) v(sn) v(vdd) v(iref) v(lin) v(xdut.tail) v(xdut.o2p) v(xdut.o2n)
.save @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[vds]
+ @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[gm] @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[gmbs]
+ @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[gds] @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[vds]
.save v(xdut.xt.rcs) @m.xdut.xt.xcd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xt.xcd.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xs1.xms1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs1.xms1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xmbp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xmbp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbuf.xmcp.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xmcp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt.xrs.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xt.xrs.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xb.xmc0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xb.xmc0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xb.xmn0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xb.xmn0.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xb.xmc1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xb.xmc1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xb.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xb.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xb.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xb.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xt.xfs2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xt.xfs2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt.xgs2.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xt.xgs2.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xt.xto.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xt.xto.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xt.xpr.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xt.xpr.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xt.xcr.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xt.xcr.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xt.xrc.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xl.xmt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xl.xmt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xl.xmc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xl.xmc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xs1.xms1x.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xs1.xms1x.msky130_fd_pr__nfet_01v8[vdsat]
.control
set num_threads=1
* ---- code 63 ----
* each ac keeps its operating point as a plot of its own (op1, op2, ...), so no op goes before it
option keepopinfo
ac dec 20 1k 1g
setplot op1
let vsupply = v(vdd)
set vhigh = "$&vsupply"
let gmid63 = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id]
let gds1 = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[gds]
let gm3 = @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[gmbs]
let gds3 = @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[gds]
let rl2 = (v(vdd) - v(xdut.o2n))/@m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[id]
let gds_rl2 = rl2*gds1*gds3/(gm3 + gds3 + gds1)
let vds_pair = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[vds]
let vds_cas = @m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[vds]
let iref_margin = v(vdd) - v(iref)
let vtail63 = v(xdut.tail)
let vo2cm63 = 0.5*(v(xdut.o2p) + v(xdut.o2n))
let vocm63 = 0.5*(v(outp) + v(outn))
echo "gmid63 = $&gmid63"
echo "gds_rl2 = $&gds_rl2"
echo "vds_pair63_v = $&vds_pair"
echo "vds_cas63_v = $&vds_cas"
echo "iref_margin_v = $&iref_margin"
echo "vtail63_v = $&vtail63"
echo "vo2cm63_v = $&vo2cm63"
echo "vocm63_v = $&vocm63"
* headroom at code 63, the lowest tail: V_DS - V_dsat of each kind of sink and cascode, in mV
* the array's units are read from their replica in tg_trim, which keeps its names when tg_dac is extracted
let hv = vector(22)
let hm_s1_sink = 1e3*(abs(@m.xdut.xs1.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xms1.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[0] = hm_s1_sink
echo "hm_s1_sink_mv = $&hm_s1_sink"
let hm_buf_sink = 1e3*(abs(@m.xdut.xbuf.xmbp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xmbp.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[1] = hm_buf_sink
echo "hm_buf_sink_mv = $&hm_buf_sink"
let hm_buf_cas = 1e3*(abs(@m.xdut.xbuf.xmcp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xmcp.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[2] = hm_buf_cas
echo "hm_buf_cas_mv = $&hm_buf_cas"
let hm_dac_src = 1e3*(abs(@m.xdut.xt.xrs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xt.xrs.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[3] = hm_dac_src
echo "hm_dac_src_mv = $&hm_dac_src"
let hm_dac_cas = 1e3*(v(xdut.tail) - v(xdut.xt.rcs) - abs(@m.xdut.xt.xrc.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[4] = hm_dac_cas
echo "hm_dac_cas_mv = $&hm_dac_cas"
let hm_s2_cas = 1e3*(abs(@m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs2.xm3.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[5] = hm_s2_cas
echo "hm_s2_cas_mv = $&hm_s2_cas"
let hm_iref_cas = 1e3*(abs(@m.xdut.xb.xmc0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xb.xmc0.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[6] = hm_iref_cas
echo "hm_iref_cas_mv = $&hm_iref_cas"
let hm_iref_sink = 1e3*(abs(@m.xdut.xb.xmn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xb.xmn0.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[7] = hm_iref_sink
echo "hm_iref_sink_mv = $&hm_iref_sink"
let hm_bias_copy_cas = 1e3*(abs(@m.xdut.xb.xmc1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xb.xmc1.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[8] = hm_bias_copy_cas
echo "hm_bias_copy_cas_mv = $&hm_bias_copy_cas"
let hm_bias_idac = 1e3*(abs(@m.xdut.xb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xb.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hv[9] = hm_bias_idac
echo "hm_bias_idac_mv = $&hm_bias_idac"
let hm_bias_idac_cas = 1e3*(abs(@m.xdut.xb.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xb.xmpc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hv[10] = hm_bias_idac_cas
echo "hm_bias_idac_cas_mv = $&hm_bias_idac_cas"
let hm_bias_buf = 1e3*(abs(@m.xdut.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xb.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hv[11] = hm_bias_buf
echo "hm_bias_buf_mv = $&hm_bias_buf"
let hm_bias_buf_cas = 1e3*(abs(@m.xdut.xb.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xb.xmpc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hv[12] = hm_bias_buf_cas
echo "hm_bias_buf_cas_mv = $&hm_bias_buf_cas"
let hm_trim_diode = 1e3*(abs(@m.xdut.xt.xfs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xt.xfs2.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[13] = hm_trim_diode
echo "hm_trim_diode_mv = $&hm_trim_diode"
let hm_trim_out = 1e3*(abs(@m.xdut.xt.xgs2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xt.xgs2.msky130_fd_pr__nfet_01v8[vdsat]))
let hv[14] = hm_trim_out
echo "hm_trim_out_mv = $&hm_trim_out"
let hm_trim_out_cas = 1e3*(abs(@m.xdut.xt.xto.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xt.xto.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let hv[15] = hm_trim_out_cas
echo "hm_trim_out_cas_mv = $&hm_trim_out_cas"
let hm_turn_diode_cas = 1e3*(abs(@m.xdut.xt.xcd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xt.xcd.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hv[18] = hm_turn_diode_cas
echo "hm_turn_diode_cas_mv = $&hm_turn_diode_cas"
let hm_turn_ref = 1e3*(abs(@m.xdut.xt.xpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xt.xpr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hv[16] = hm_turn_ref
echo "hm_turn_ref_mv = $&hm_turn_ref"
let hm_turn_ref_cas = 1e3*(abs(@m.xdut.xt.xcr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xt.xcr.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let hv[17] = hm_turn_ref_cas
echo "hm_turn_ref_cas_mv = $&hm_turn_ref_cas"
* lin mode's own sinks, which carry no current in normal mode
let lin_level = v(lin)/v(vdd)
echo "lin_level = $&lin_level"
let hv[19] = 1e4
let hv[20] = 1e4
let hv[21] = 1e4
if lin_level > 0.5
  let hm_lin_tail = 1e3*(abs(@m.xdut.xl.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xl.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
  let hv[19] = hm_lin_tail
  echo "hm_lin_tail_mv = $&hm_lin_tail"
  let hm_lin_cas = 1e3*(abs(@m.xdut.xl.xmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xl.xmc.msky130_fd_pr__nfet_01v8[vdsat]))
  let hv[20] = hm_lin_cas
  echo "hm_lin_cas_mv = $&hm_lin_cas"
  let hm_s1_lin_sink = 1e3*(abs(@m.xdut.xs1.xms1x.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xs1.xms1x.msky130_fd_pr__nfet_01v8[vdsat]))
  let hv[21] = hm_s1_lin_sink
  echo "hm_s1_lin_sink_mv = $&hm_s1_lin_sink"
end
let headroom_min_mv = vecmin(hv)
echo "headroom_min_mv = $&headroom_min_mv"
setplot ac1
let gout = db(v(outp) - v(outn))
let gpin = db(v(inp) - v(inn))
let gsrc = gout - db(v(sp) - v(sn))
meas ac g63_10k find gout at=10k
meas ac in63_10k find gpin at=10k
meas ac src63_10k find gsrc at=10k
let bw_level = src63_10k - 3
meas ac bw63 when gsrc=bw_level fall=1
let gain63_db = g63_10k - in63_10k
let bw_mhz = bw63/1e6
echo "gain63_db = $&gain63_db"
echo "bw_mhz = $&bw_mhz"
* ---- code 32 ----
alter vlg4 dc = 0
alter vlg3 dc = 0
alter vlg2 dc = 0
alter vlg1 dc = 0
alter vlg0 dc = 0
ac lin 1 10k 10k
let gain32_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
echo "gain32_db = $&gain32_db"
* ---- code 0 ----
alter vlg5 dc = 0
ac lin 1 10k 10k
setplot op3
let gmid0 = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id]
let gmid_ratio = op1.gmid63/gmid0
let vtail0 = v(xdut.tail)
let vocm0 = 0.5*(v(outp) + v(outn))
echo "gmid0 = $&gmid0"
echo "gmid_ratio = $&gmid_ratio"
echo "vtail0_v = $&vtail0"
echo "vocm0_v = $&vocm0"
setplot ac3
let gain0_db = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let range_db = ac1.gain63_db - gain0_db
echo "gain0_db = $&gain0_db"
echo "range_db = $&range_db"
* ---- trim 15, the highest tail current: gm/ID ratio at code 63 over code 0 ----
alter vlt2 dc = $vhigh
alter vlt1 dc = $vhigh
alter vlt0 dc = $vhigh
op
let gmid0_t15 = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id]
alter vlg5 dc = $vhigh
alter vlg4 dc = $vhigh
alter vlg3 dc = $vhigh
alter vlg2 dc = $vhigh
alter vlg1 dc = $vhigh
alter vlg0 dc = $vhigh
op
let gmid63_t15 = @m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[gm]/@m.xdut.xs2.xm1.msky130_fd_pr__nfet_01v8[id]
let gmid_ratio_t15 = gmid63_t15/op4.gmid0_t15
echo "gmid_ratio_t15 = $&gmid_ratio_t15"
.endc
.end
