* LADCOL model parameters, photodiode dark current

* power the block, frame running
Vsupply vdd 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vvrst vrst 0 0.675

* a 4 nA pixel: light current and the kit's n+/p-well diode of 100 x 100 um
* The diode's current is read at this pixel's own PD voltage. The dark pixel's PD
* sits higher, but from 0.55 V to 1.2 V the current moves under 0.1% at 0, 27
* and 70 C (0.773 pA, 20.0 pA and 1.282 nA), with gmin at 1e-15 S. The default
* gmin of 1e-12 S adds 1 pA a volt, more than the whole current at 0 C.
Ipd pd 0 4n
Vidark pd pd_diode 0
* The kit's diode is a subcircuit with area in um2 and perimeter in um.
Xdark 0 pd_diode sky130_fd_pr__diode_pw2nd_05v5 area=1e4 perim=400

* hold V_int mid-band
Vhold vint 0 0.75

Xint pd vint rst rstb vrst vdd 0 ladcol_integrator

.control
option abstol=1e-15 reltol=1e-6 gmin=1e-15
op
let dark = i(vidark)
let diode = v(pd)
echo "dark_current = $&dark"
echo "pd_voltage = $&diode"
echo "dark_done = 1"
.endc
.end
