hyaxbandpa Q of each lumped winding at 10 GHz, from the model's element values
.include $ROOT/design/balun_in.spice
.include $ROOT/design/transformer_inter.spice
.include $ROOT/design/balun_out.spice

xbin bin_rf bin_gp bin_gn bin_ct 0 balun_in
xti ti_dp ti_dn ti_vdd ti_gp ti_gn ti_ct 0 transformer_inter
xbout bo_dp bo_dn bo_vdd bo_rf 0 balun_out
rbin1 bin_rf 0 1k
rbin2 bin_gp 0 1k
rbin3 bin_gn 0 1k
rbin4 bin_ct 0 1k
rti1 ti_dp 0 1k
rti2 ti_dn 0 1k
rti3 ti_vdd 0 1k
rti4 ti_gp 0 1k
rti5 ti_gn 0 1k
rti6 ti_ct 0 1k
rbo1 bo_dp 0 1k
rbo2 bo_dn 0 1k
rbo3 bo_vdd 0 1k
rbo4 bo_rf 0 1k

.control
op
let w = 2 * pi * 10e9

* a tapped winding driven end to end: each half is L + M with its own series and parallel loss
define qhalf(l, m, rs, rp) 1 / (rs / (w * (l + m)) + w * (l + m) / rp)

let q_bin_pri = qhalf(@l.xbin.lpri[inductance], 0, @r.xbin.rpri[resistance], @r.xbin.rqpri[resistance])
let q_bin_sec = qhalf(@l.xbin.lsec_p[inductance], @k.xbin.ksec[k], @r.xbin.rsec_p[resistance], @r.xbin.rqsec_p[resistance])
let q_ti_pri = qhalf(@l.xti.lpri_p[inductance], @k.xti.kpri[k], @r.xti.rpri_p[resistance], @r.xti.rqpri_p[resistance])
let q_ti_sec = qhalf(@l.xti.lsec_p[inductance], @k.xti.ksec[k], @r.xti.rsec_p[resistance], @r.xti.rqsec_p[resistance])
let q_bout_pri = qhalf(@l.xbout.lpri_p[inductance], @k.xbout.kpri[k], @r.xbout.rpri_p[resistance], @r.xbout.rqpri_p[resistance])
let q_bout_sec = qhalf(@l.xbout.lsec[inductance], 0, @r.xbout.rsec[resistance], @r.xbout.rqsec[resistance])

* the other half of each tapped winding must match the first
let mismatch = abs(@l.xbin.lsec_n[inductance] - @l.xbin.lsec_p[inductance])
let mismatch = mismatch + abs(@l.xti.lpri_n[inductance] - @l.xti.lpri_p[inductance])
let mismatch = mismatch + abs(@l.xti.lsec_n[inductance] - @l.xti.lsec_p[inductance])
let mismatch = mismatch + abs(@l.xbout.lpri_n[inductance] - @l.xbout.lpri_p[inductance])
let half_mismatch_ph = mismatch * 1e12

let q_all = vector(6)
let q_all[0] = q_bin_pri
let q_all[1] = q_bin_sec
let q_all[2] = q_ti_pri
let q_all[3] = q_ti_sec
let q_all[4] = q_bout_pri
let q_all[5] = q_bout_sec
let q_min = minimum(q_all)
let q_max = maximum(q_all)
echo "q_bin_pri = $&q_bin_pri"
echo "q_bin_sec = $&q_bin_sec"
echo "q_ti_pri = $&q_ti_pri"
echo "q_ti_sec = $&q_ti_sec"
echo "q_bout_pri = $&q_bout_pri"
echo "q_bout_sec = $&q_bout_sec"
echo "q_min = $&q_min"
echo "q_max = $&q_max"
echo "half_mismatch_ph = $&half_mismatch_ph"
.endc
.end
