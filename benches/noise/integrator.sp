* LADCOL integrator output current noise

* power the block, frame running
Vsupply vdd 0 {vdd}
Vrst rst 0 0
Vrstb rstb 0 {vdd}
Vvrst vrst 0 0.675

* photocurrent out of PD, with the photodiode capacitance
* The photodiode's shot noise is not a bench element. ladcol.noise adds 2qI times the mirror gain squared.
Ipd pd 0 dc 10n ac 1
Cpd pd 0 10.7p

* hold VINT mid-swing and read the copy's current as a voltage
Vhold vint 0 0.75
Hsense sense 0 Vhold 1

Xint pd vint rst rstb vrst vdd 0 ladcol_integrator

.control
option abstol=1e-15 reltol=1e-6 gmin=1e-15

* sweep the mirror current
foreach current 4 10 60
  echo "running $current nA"
  let ipd = $current * 1e-9
  alter Ipd dc = ipd
  op
  let gain = i(vhold) / ipd
  echo "mirror_gain_{$current}na = $&gain"
  noise v(sense) Ipd dec 20 0.1 10meg
  setplot previous
  wrdata integrator_noise_{$current}na.dat onoise_spectrum
  setplot const
end
.endc
.end
