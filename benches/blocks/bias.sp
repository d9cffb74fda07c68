Column bias levels and copy margins
* supplies
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Ivcas_load vcas 0 0

* bias under test
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias

.control
op
let vref_v = v(vref)
let vrst_v = v(vrst)
let step_mv = (v(vref)-v(vrst))*1000
let vbd_v = v(vbd)
let vcas_v = v(vcas)
let vbn_v = v(vbn)
let supply_ua = -i(vdd)*1e6
let casmid_v = v(xbias.casmid)
let strtop_v = v(xbias.strtop)
print vref_v vrst_v step_mv vbd_v vcas_v casmid_v vbn_v supply_ua strtop_v

* print each copy's saturation margin, Vds beyond Vdsat
let margin_pbn_v = abs(@m.xbias.xmpbn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpbn.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pcas_v = abs(@m.xbias.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpcas.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pstr_v = abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let margin_npgate_v = @m.xbias.xmnp.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_nref_v = @m.xbias.xmnref.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnref.msky130_fd_pr__nfet_01v8[vdsat]
let margin_nrst_v = @m.xbias.xmnrst.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnrst.msky130_fd_pr__nfet_01v8[vdsat]
print margin_pbn_v margin_pcas_v margin_pstr_v margin_npgate_v margin_nref_v margin_nrst_v

* load VCAS with a bright column's cascode gate charge, 0.3 uA
alter ivcas_load dc = 0.3u
op
let vcas_load_shift_mv = (op1.vcas_v - v(vcas))*1000
print vcas_load_shift_mv
.endc
.end
