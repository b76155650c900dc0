* ----------------------------------------------------------------------------
* startup_ringing.sp   ota stand-in, OUT rings after EN
* ----------------------------------------------------------------------------

* OUT follows INP with a lag of 1 us and carries a ringing of 9 mV, three
* times the startup bench's band, that never decays. The including deck
* sets ring_hz, which sets the ringing's phase at the end of the run.

.subckt ota VDD VSS INP INN OUT EN IREF VBN VNR VL

* Supply and rails
bvdda vdda vss v = v(en)
bvbni vbni vss v = 0.5 * v(vdda)
bvnri vnri vss v = 0.4 * v(vdda)
bvli  vli  vss v = 0.2 * v(vdda)
rvbn  vbni vbn 10meg
rvnr  vnri vnr 10meg
rvl   vli  vl  10meg
riref iref vss 1meg

* Output lag and ringing
bdrive drive vss v = v(inp) * v(en) / v(vdd)
rlag   drive lag 1meg
clag   lag   vss 1p
vring  ring  vss sin(0 9m {ring_hz} 1u)
bout   out   vss v = v(lag) + v(ring)

.ends ota
