* ----------------------------------------------------------------------------
* powerdown_load.sp   ota stand-in with a known draw
* ----------------------------------------------------------------------------

* 12.5 nA flows from VDD to VSS, and IREF reaches VSS through 1 MOhm, so
* the powerdown bench must read 40 nA.

.subckt ota VDD VSS INP INN OUT EN IREF VBN VNR VL

* Known draw
idraw vdd  vss  12.5n
riref iref vss  1meg

* Idle nets
rvdda vdda vss  1meg
rout  out  vss  100meg
rvbn  vbn  vss  10meg
rvnr  vnr  vss  10meg
rvl   vl   vss  10meg

.ends ota
