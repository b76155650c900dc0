* ----------------------------------------------------------------------------
* startup_lag.sp   ota stand-in, OUT lags INP from EN
* ----------------------------------------------------------------------------

* The including deck sets tau_unloaded, tau_loaded and offset. OUT lags
* with tau_unloaded while VBN follows VBNI, and with tau_loaded while a
* load holds VBN under half of VBNI. Through 10 MOhm, 10 pF holds it there
* for 69 us, longer than the startup bench's runs.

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

* Output lag
bdrive drive vss v = v(inp) * v(en) / v(vdd)
clag   lag   vss 1p
blag   vss   lag i = (v(drive) - v(lag)) * (v(vbn) > 0.5 * v(vbni) ? {1p / tau_unloaded} : {1p / tau_loaded})
bout   out   vss v = v(lag) + {offset}

.ends ota
