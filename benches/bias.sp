LADCOL bias serving four columns
* One bias block at the foot feeds four column lines. At the end of a frame every
* integrator of every column sits at the top of the band, and PIX_RST dumps them
* all into VRST for the two reset cycles. The integrators start 50 mV above the
* band's 1.05 V top, so that each column carries at least 24 pC.

.param vint_top=1.1 treset=2u trise=0.5u tedge=200p

* supplies
Vdd vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Ivcas_load vcas 0 0

* bias under test
Xbias iref vbn vbd vcas vref vrst vdd 0 dgnd ladcol_bias

* reset logic and the one reset driver of the four columns, as in the column bench
Vrst_logic rst_logic 0 pulse(0 {vdd} {trise} {tedge} {tedge} {treset-tedge} 10u)
Xrstdrv rst_logic rst vdd 0 ladcol_rstdrv

* VRST along the foot, 4 um of metal 2 over one 160 um column pitch
Rfoot_1 vrst vrst_foot_1 5
Rfoot_2 vrst_foot_1 vrst_foot_2 5
Rfoot_3 vrst_foot_2 vrst_foot_3 5

* column lines with 100 integrators each, lumped at the far end
* VRST is 4 um of metal 2 over 10 mm, PIX_RST 1 um of metal 2. Each integrator
* is its reset switch on C_int and 60 fF of V_int wiring.
Vivrst_0 vrst vrst_foot_0 0
Rvrst_0 vrst_foot_0 vrst_far_0 300
Rvrst_1 vrst_foot_1 vrst_far_1 300
Rvrst_2 vrst_foot_2 vrst_far_2 300
Rvrst_3 vrst_foot_3 vrst_far_3 300
Cvrst_0 vrst_far_0 0 1p
Cvrst_1 vrst_far_1 0 1p
Cvrst_2 vrst_far_2 0 1p
Cvrst_3 vrst_far_3 0 1p
Rrst_0 rst rst_far_0 1.2k
Rrst_1 rst rst_far_1 1.2k
Rrst_2 rst rst_far_2 1.2k
Rrst_3 rst rst_far_3 1.2k
Crst_0 rst_far_0 0 5p
Crst_1 rst_far_1 0 5p
Crst_2 rst_far_2 0 5p
Crst_3 rst_far_3 0 5p
XLrst_0 vint_0 rst_far_0 vrst_far_0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=100
XLrst_1 vint_1 rst_far_1 vrst_far_1 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=100
XLrst_2 vint_2 rst_far_2 vrst_far_2 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=100
XLrst_3 vint_3 rst_far_3 vrst_far_3 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=100
XLcint_0 vint_0 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=100
XLcint_1 vint_1 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=100
XLcint_2 vint_2 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=100
XLcint_3 vint_3 0 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=100
Cwint_0 vint_0 0 6p
Cwint_1 vint_1 0 6p
Cwint_2 vint_2 0 6p
Cwint_3 vint_3 0 6p

.ic v(vint_0)={vint_top} v(vint_1)={vint_top} v(vint_2)={vint_top} v(vint_3)={vint_top}

.control
set num_threads=1

* levels at rest
op
let vref_v = v(vref)
let vrst_v = v(vrst)
let step_mv = (v(vref) - v(vrst)) * 1000
let vcas_v = v(vcas)
let supply_ua = -i(vdd) * 1e6
set vrst_rest = "$&vrst_v"
set vcas_rest = "$&vcas_v"
let vdd_rest = v(vdd)
set vdd_rest = "$&vdd_rest"

* each copy's Vds beyond Vdsat
let margin_pbn_v = abs(@m.xbias.xmpbn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpbn.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pcas_v = abs(@m.xbias.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpcas.msky130_fd_pr__pfet_01v8[vdsat])
let margin_pstr_v = abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmps.msky130_fd_pr__pfet_01v8[vdsat])
let margin_npgate_v = @m.xbias.xmnp.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnp.msky130_fd_pr__nfet_01v8[vdsat]
let margin_nref_v = @m.xbias.xmnref.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnref.msky130_fd_pr__nfet_01v8[vdsat]
let margin_nrst_v = @m.xbias.xmnrst.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmnrst.msky130_fd_pr__nfet_01v8[vdsat]
let margin_ncas_v = @m.xbias.xmcas.msky130_fd_pr__nfet_01v8[vds] - @m.xbias.xmcas.msky130_fd_pr__nfet_01v8[vdsat]
let copy_margins = vector(6)
let copy_margins[0] = margin_pbn_v
let copy_margins[1] = margin_pcas_v
let copy_margins[2] = margin_pstr_v
let copy_margins[3] = margin_npgate_v
let copy_margins[4] = margin_nref_v
let copy_margins[5] = margin_nrst_v
let copy_margin_rest_v = vecmin(copy_margins)
set copy_margin_rest = "$&copy_margin_rest_v"
* keep the figures, since the transient's plot hides these vectors
set vref_v = "$&vref_v"
set vrst_v = "$&vrst_v"
set step_mv = "$&step_mv"
set vcas_v = "$&vcas_v"
set supply_ua = "$&supply_ua"
set margin_pbn_v = "$&margin_pbn_v"
set margin_pcas_v = "$&margin_pcas_v"
set margin_pstr_v = "$&margin_pstr_v"
set margin_npgate_v = "$&margin_npgate_v"
set margin_nref_v = "$&margin_nref_v"
set margin_nrst_v = "$&margin_nrst_v"
set margin_ncas_v = "$&margin_ncas_v"

* stop unless the levels sit where the column expects them
let levels_ok = (vrst_v gt 0.6) and (vrst_v lt 0.75) and (step_mv gt 60) and (step_mv lt 90)
if not levels_ok
  echo "error: VRST $&vrst_v V or the step $&step_mv mV is out of place, no figure"
  quit 1
end

* four columns of ones on VCAS, 2.1 uA each
alter ivcas_load dc = 8.4u
op
let vcas_shift_mv = ($vcas_rest - v(vcas)) * 1000
let margin_pcas_loaded_v = abs(@m.xbias.xmpcas.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.xmpcas.msky130_fd_pr__pfet_01v8[vdsat])
set vcas_shift = "$&vcas_shift_mv"
set margin_pcas_loaded = "$&margin_pcas_loaded_v"
alter ivcas_load dc = 0

* dump four columns of integrators into VRST
* PIX_RST rises at 0.5 us and falls 2 us later, the two reset cycles.
echo "bias: two reset cycles with four columns at the top of the band"
save vrst vivrst_0#branch vrst_far_0 vrst_far_3 vint_0 vint_1 vint_2 vint_3 rst_far_0 rst_far_3
tran 1n 3u 0 5n
meas tran start_0 find v(vint_0) at=0.5u
meas tran start_3 find v(vint_3) at=0.5u
meas tran gate_0 max v(rst_far_0) from=0.5u to=2.5u
meas tran gate_3 max v(rst_far_3) from=0.5u to=2.5u
meas tran peak_vrst max v(vrst) from=0.5u to=2.5u
meas tran dump_0 integ i(vivrst_0) from=0.5u to=2.5u
meas tran end_0 find v(vint_0) at=2.5u
meas tran end_1 find v(vint_1) at=2.5u
meas tran end_2 find v(vint_2) at=2.5u
meas tran end_3 find v(vint_3) at=2.5u

* stop unless every column started at the band top and its switches closed
let started = (abs(start_0 - 1.1) lt 0.01) and (abs(start_3 - 1.1) lt 0.01)
let gated = (gate_0 gt 0.95 * $vdd_rest) and (gate_3 gt 0.95 * $vdd_rest)
let dumped = (peak_vrst - $vrst_rest) gt 0.03
if not (started and gated and dumped)
  echo "error: the integrators did not start at the band top, PIX_RST did not reach the rail, or no charge reached VRST, no figure"
  quit 1
end

* settling at release, against VRST at rest
let error_0 = abs(end_0 - $vrst_rest) * 1000
let error_1 = abs(end_1 - $vrst_rest) * 1000
let error_2 = abs(end_2 - $vrst_rest) * 1000
let error_3 = abs(end_3 - $vrst_rest) * 1000
let errors = vector(4)
let errors[0] = error_0
let errors[1] = error_1
let errors[2] = error_2
let errors[3] = error_3
let vrst_error_mv = vecmax(errors)
let dump_pc = abs(dump_0) * 1e12
let peak_mv = (peak_vrst - $vrst_rest) * 1000

echo "vref_v = $vref_v"
echo "vrst_v = $vrst_v"
echo "step_mv = $step_mv"
echo "vcas_v = $vcas_v"
echo "supply_ua = $supply_ua"
echo "margin_pbn_v = $margin_pbn_v"
echo "margin_pcas_v = $margin_pcas_v"
echo "margin_pstr_v = $margin_pstr_v"
echo "margin_npgate_v = $margin_npgate_v"
echo "margin_nref_v = $margin_nref_v"
echo "margin_nrst_v = $margin_nrst_v"
echo "margin_ncas_v = $margin_ncas_v"
echo "copy_margin_v = $copy_margin_rest"
echo "vcas_shift_4col_mv = $vcas_shift"
echo "margin_pcas_4col_v = $margin_pcas_loaded"
echo "dump_pc_per_column = $&dump_pc"
echo "vrst_peak_mv = $&peak_mv"
echo "vrst_error_mv = $&vrst_error_mv"
.endc
.end
