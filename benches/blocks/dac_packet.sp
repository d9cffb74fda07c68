* LADCOL DAC packet bench

* power the block and bias it from the column's own bias block
* VCAS comes from the bias block's replica, so the cascode's headroom is the column's.
Vsupply vdd 0 {vdd}
Vdgnd dgnd 0 0
Iref vdd iref 1u
Xbias iref vbn vbd vcas_line vref vrst vdd 0 dgnd ladcol_bias
Vcas vcas_line vcas 0

* drive the row clock, 10 ns once a microsecond from 0.2 us
Ven en_src 0 pulse(0 {vdd} 0.2u 200p 200p 9.8n 1u)
Ren en_src en 500

* release reset at 0.1 us while the comparator reads high
Vrst rst_src 0 pwl(0 {vdd} 0.1u {vdd} 0.1002u 0)
Rrst rst_src rst 500

* drive the comparator outputs, partial swing, settling 11 ns after each EN edge
* Decisions give bits 0 1 0 1 1 in pulses 0 to 4. Both outputs sit mid-rail while STB tracks.
.param hi = {vdd - 0.25}
.param lo = 0.2
.param mid = {vdd / 2}
Voutp outp_src 0 pwl(0 {hi} 0.1u {hi} 0.1002u {lo}
+ 0.2015u {lo} 0.2017u {mid} 0.211u {mid} 0.2112u {hi}
+ 1.2015u {hi} 1.2017u {mid} 1.211u {mid} 1.2112u {lo}
+ 2.2015u {lo} 2.2017u {mid} 2.211u {mid} 2.2112u {hi}
+ 3.2015u {hi} 3.2017u {mid} 3.211u {mid} 3.2112u {hi}
+ 4.2015u {hi})
Voutn outn_src 0 pwl(0 {lo} 0.1u {lo} 0.1002u {hi}
+ 0.2015u {hi} 0.2017u {mid} 0.211u {mid} 0.2112u {lo}
+ 1.2015u {lo} 1.2017u {mid} 1.211u {mid} 1.2112u {hi}
+ 2.2015u {hi} 2.2017u {mid} 2.211u {mid} 2.2112u {lo}
+ 3.2015u {lo} 3.2017u {mid} 3.211u {mid} 3.2112u {lo}
+ 4.2015u {lo})
Routp outp_src outp 2k
Routn outn_src outn 2k

* hold VINT on a large capacitor, precharged through a high resistance
Vlevel level 0 0.75
Rlevel level vint 1g
Vsense vint hold 0
Chold hold 0 100p

* load BIT with a column driver gate
XLP lp bit vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLN ln bit 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

Xdac outp outn en rst vint vbd vcas bit vdd 0 0 dgnd ladcol_dac

.control
* tighten reltol for charges of a few attocoulombs
option reltol=1e-5
save vsense#branch vcas#branch bit vint vcas vbd vrst xdac.tail xdac.cgate
+ @m.xdac.xmc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdac.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
set tags = ( _0v45 _0v60 _0v75 _0v90 _1v05 )
set index = 1
set packets = ( )
foreach level 0.45 0.6 0.75 0.9 1.05
  set tag = $tags[$index]
  echo "running V_int = $level V"
  alter Vlevel dc = $level
  tran 20p 4.3u

  * check BIT in reset with the comparator reading high
  meas tran bitreset max v(bit) from=20n to=95n

  * charge from the hold capacitor and from VCAS, pulses 0 to 4
  meas tran q0 integ i(vsense) from=0.195u to=0.245u
  meas tran q1 integ i(vsense) from=1.195u to=1.245u
  meas tran q2 integ i(vsense) from=2.195u to=2.245u
  meas tran q3 integ i(vsense) from=3.195u to=3.245u
  meas tran q4 integ i(vsense) from=4.195u to=4.245u
  meas tran qcas integ i(vcas) from=4.195u to=4.245u

  * find the cascode gate mid-packet in pulse 1
  meas tran vcaslevel find v(vcas) at=1.15u
  meas tran cgatemid find v(xdac.cgate) at=1.206u

  let packet = -(q1 + q3 + q4) / 3 * 1e15
  let history = (q3 - q4) * 1e15
  let empty = -(q0 + q2) / 2 * 1e15
  let cascharge = qcas * 1e15
  echo "packet_fc$tag = $&packet"
  echo "packet_history_fc$tag = $&history"
  echo "empty_pulse_fc$tag = $&empty"
  echo "vcas_charge_fc$tag = $&cascharge"
  echo "bit_in_reset_v$tag = $&bitreset"
  echo "vcas_v$tag = $&vcaslevel"

  * measure saturation margins only where the cascode gate is up
  if cgatemid gt 0.8 * vcaslevel
    let cascode_margin = v(vint) - v(xdac.tail) - @m.xdac.xmc.msky130_fd_pr__nfet_01v8[vdsat]
    let sink_margin = v(xdac.tail) - @m.xdac.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
    meas tran cascmargin find cascode_margin at=1.206u
    meas tran sinkmargin find sink_margin at=1.206u
    meas tran tailmid find v(xdac.tail) at=1.206u
    echo "cascode_vds_margin_v$tag = $&cascmargin"
    echo "sink_vds_margin_v$tag = $&sinkmargin"
    echo "tail_v$tag = $&tailmid"
  else
    echo "no margins at V_int = $level V: the cascode gate was at $&cgatemid V mid-packet"
  end
  set packets = ( $packets "$&packet" )
  let index = $index + 1
  set index = "$&index"
end

* repeat pulse 1 with V_int at the bias block's VRST, the bottom of the band
op
let vrst_level = v(vrst)
echo "vrst_v = $&vrst_level"
alter Vlevel dc = $&vrst_level
tran 20p 1.3u
meas tran qvrst integ i(vsense) from=1.195u to=1.245u
meas tran cgatevrst find v(xdac.cgate) at=1.206u
meas tran vcasvrst find v(vcas) at=1.15u
let packet_vrst = -qvrst * 1e15
echo "packet_pulse1_fc_vrst = $&packet_vrst"
if cgatevrst gt 0.8 * vcasvrst
  let cascode_margin = v(vint) - v(xdac.tail) - @m.xdac.xmc.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_margin = v(xdac.tail) - @m.xdac.xmsa.msky130_fd_pr__nfet_01v8[vdsat]
  meas tran cascvrst find cascode_margin at=1.206u
  meas tran sinkvrst find sink_margin at=1.206u
  echo "cascode_vds_margin_v_vrst = $&cascvrst"
  echo "sink_vds_margin_v_vrst = $&sinkvrst"
else
  echo "no margins at VRST: the cascode gate was at $&cgatevrst V mid-packet"
end

* spread over the band and down to 0.45 V
let band = ($packets[5] - $packets[2]) / $packets[3] * 100
let low = ($packets[1] - $packets[3]) / $packets[3] * 100
echo "packet_spread_band_pct = $&band"
echo "packet_shift_0v45_pct = $&low"
.endc
.end
