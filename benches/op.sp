operating point of the OTA as a unity-gain buffer
* ----------------------------------------------------------------------------
* op.sp   quiescent current, offset, rails and levels
* ----------------------------------------------------------------------------

* IREF is fed from its own 0.6 V source so that its current is counted
* with the supply's. Only port currents and net voltages are printed,
* because device probes are void on an extracted netlist.

vdd  vdd  0 {vdd}
vref ref  0 {vdd}
ven  en   0 {vdd}
iref ref  iref 27.5n
vinp inp  0 0.3

xdut vdd 0 inp out out en iref vbn vnr vl ota
cl   out  0 2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn vbn  0 1t
rvnr vnr  0 1t
rvl  vl   0 1t

.control
set noaskquit
foreach cm 200 300 400
  alter vinp dc = $cm * 1e-3
  op
  let iq = (abs(i(vdd)) + abs(i(vref))) * 1e6
  let offset = (v(out) - v(inp)) * 1e3
  let x_cm = (v(xdut.xcore.x1) + v(xdut.xcore.x2)) / 2
  let y_cm = (v(out) + v(xdut.xcore.y2)) / 2
  if $cm = 300
    let iq_ua = iq
    let offset_mv = offset
    let vbn_v = v(vbn)
    let vnr_v = v(vnr)
    let vl_v = v(vl)
    let x_cm_v = x_cm
    let y_cm_v = y_cm
    print iq_ua offset_mv vbn_v vnr_v vl_v x_cm_v y_cm_v
  else
    let iq_ua_cm{$cm} = iq
    let offset_mv_cm{$cm} = offset
    let x_cm_v_cm{$cm} = x_cm
    print iq_ua_cm{$cm} offset_mv_cm{$cm} x_cm_v_cm{$cm}
  end
  destroy all
end
.endc
.end
