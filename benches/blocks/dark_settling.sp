LADCOL dark pixel settling after power-up
* The integrator with the kit's photodiode and no light, V_int held at
* 0.75 V and the frame running, as the dark pixel sits after power-up.

.param tramp=20u

* power-up: the supply ramps from 0 V with every node at 0 V
Vsupply_up vdd_up 0 pwl(0 0 {tramp} {vdd})
Xdiode_up 0 pd_up sky130_fd_pr__diode_pw2nd_05v5 area=1e4 perim=400
Vhold_up vint_up 0 0.75
Vvrst vrst 0 0.675
Xup pd_up vint_up 0 vdd_up vrst vdd_up 0 ladcol_integrator

* M2's static current at a given PD level, PD driven from a source
* PD starts near its dark level, because with the stack off the operating point finds no solution.
Vsupply_static vdd_static 0 {vdd}
Vpd_static pd_static 0 {vdd-0.7}
Vhold_static vint_static 0 0.75
Xstatic pd_static vint_static 0 vdd_static vrst vdd_static 0 ladcol_integrator

* settled reference from the operating point
Vsupply_ref vdd_ref 0 {vdd}
Vidiode_ref pd_ref pdd_ref 0
Xdiode_ref 0 pdd_ref sky130_fd_pr__diode_pw2nd_05v5 area=1e4 perim=400
Vhold_ref vint_ref 0 0.75
Xref pd_ref vint_ref 0 vdd_ref vrst vdd_ref 0 ladcol_integrator

.control
set num_threads=1
* lower gmin, since the default across every junction on PD is of the order of the dark current
* At 1e-15 the operating point at ss fails and ngspice goes on from a wrong one.
option reltol=1e-5 abstol=1e-16 gmin=1e-14

* settle the reference
op
let final = i(vhold_ref)
let final_pa = final * 1e12
let diode_pa = i(vidiode_ref) * 1e12
let vsg = v(vdd_ref) - v(pd_ref)
let pd_level = v(pd_ref)
set final = "$&final"
set pd_level = "$&pd_level"
echo "m2_final_pa = $&final_pa"
echo "diode_final_pa = $&diode_pa"
echo "vsg_final_v = $&vsg"

* go on only from a reference whose mirror carries the diode's current
let mismatch = abs(final / i(vidiode_ref) - 1)
let sane = (i(vidiode_ref) gt 0) and (mismatch lt 0.05)
if not sane
  echo "error: the reference's mirror does not carry its diode's current, no figure"
  quit 1
end

* power-up, long enough to follow the excess toward the dark settling time
echo "dark_settling: power-up to 150 ms"
save pd_up vdd_up vhold_static#branch
tran 1u 150m 0 2u
let pd_gap = $pd_level - v(pd_up)
meas tran pd_1ms find v(pd_up) at=1m
meas tran gap_1ms find pd_gap at=1m
let gap_mv_1ms = gap_1ms * 1e3
echo "pd_below_level_mv_1ms = $&gap_mv_1ms"
set pd_1ms = "$&pd_1ms"
meas tran pd_4p7ms find v(pd_up) at=4.7m
meas tran gap_4p7ms find pd_gap at=4.7m
let gap_mv_4p7ms = gap_4p7ms * 1e3
echo "pd_below_level_mv_4p7ms = $&gap_mv_4p7ms"
set pd_4p7ms = "$&pd_4p7ms"
meas tran pd_20ms find v(pd_up) at=20m
meas tran gap_20ms find pd_gap at=20m
let gap_mv_20ms = gap_20ms * 1e3
echo "pd_below_level_mv_20ms = $&gap_mv_20ms"
set pd_20ms = "$&pd_20ms"
meas tran pd_50ms find v(pd_up) at=50m
meas tran gap_50ms find pd_gap at=50m
let gap_mv_50ms = gap_50ms * 1e3
echo "pd_below_level_mv_50ms = $&gap_mv_50ms"
set pd_50ms = "$&pd_50ms"
meas tran pd_100ms find v(pd_up) at=100m
meas tran gap_100ms find pd_gap at=100m
let gap_mv_100ms = gap_100ms * 1e3
echo "pd_below_level_mv_100ms = $&gap_mv_100ms"
set pd_100ms = "$&pd_100ms"
meas tran pd_150ms find v(pd_up) at=150m
meas tran gap_150ms find pd_gap at=150m
let gap_mv_150ms = gap_150ms * 1e3
echo "pd_below_level_mv_150ms = $&gap_mv_150ms"
set pd_150ms = "$&pd_150ms"

* read M2's excess at each PD level from the static copy
* M2's own current in the run moves with the step limit at ss by tens of pA,
* while PD's path does not, so the excess is taken at PD's level.
alter vpd_static dc = $pd_1ms
op
let excess_pa_1ms = (i(vhold_static) - $final) * 1e12
let charge_pc_1ms = excess_pa_1ms * 1m
echo "excess_pa_1ms = $&excess_pa_1ms"
echo "excess_times_t_pc_1ms = $&charge_pc_1ms"
alter vpd_static dc = $pd_4p7ms
op
let excess_pa_4p7ms = (i(vhold_static) - $final) * 1e12
let charge_pc_4p7ms = excess_pa_4p7ms * 4.7m
echo "excess_pa_4p7ms = $&excess_pa_4p7ms"
echo "excess_times_t_pc_4p7ms = $&charge_pc_4p7ms"
alter vpd_static dc = $pd_20ms
op
let excess_pa_20ms = (i(vhold_static) - $final) * 1e12
let charge_pc_20ms = excess_pa_20ms * 20m
echo "excess_pa_20ms = $&excess_pa_20ms"
echo "excess_times_t_pc_20ms = $&charge_pc_20ms"
alter vpd_static dc = $pd_50ms
op
let excess_pa_50ms = (i(vhold_static) - $final) * 1e12
let charge_pc_50ms = excess_pa_50ms * 50m
echo "excess_pa_50ms = $&excess_pa_50ms"
echo "excess_times_t_pc_50ms = $&charge_pc_50ms"
alter vpd_static dc = $pd_100ms
op
let excess_pa_100ms = (i(vhold_static) - $final) * 1e12
let charge_pc_100ms = excess_pa_100ms * 100m
echo "excess_pa_100ms = $&excess_pa_100ms"
echo "excess_times_t_pc_100ms = $&charge_pc_100ms"
alter vpd_static dc = $pd_150ms
op
let excess_pa_150ms = (i(vhold_static) - $final) * 1e12
let charge_pc_150ms = excess_pa_150ms * 150m
echo "excess_pa_150ms = $&excess_pa_150ms"
echo "excess_times_t_pc_150ms = $&charge_pc_150ms"
.endc
.end
