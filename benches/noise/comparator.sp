* LADCOL comparator preamp input noise

* power the block, tracking
Vsupply vdd 0 {vdd}
Vsupplys vdds 0 {vdd}
Vgnds vsss 0 0
Vstb stb 0 {vdd}

* tail bias from 1 uA into a copy of the bias block's VBN diode
Iref vdd vbn 1u
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* inputs at the threshold
Vref vref 0 0.75
Vin vint 0 dc 0.75 ac 1

Xcmp vint vref stb vbn outp outn vdd 0 vdds vsss ladcol_comparator

.control
op
noise v(xcmp.pre_a, xcmp.pre_b) Vin dec 20 1 1g
let input_uv = inoise_total * 1e6
echo "input_noise_uv = $&input_uv"
setplot previous
wrdata comparator_noise.dat inoise_spectrum onoise_spectrum
setplot const
.endc
.end
