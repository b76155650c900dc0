power-down current of the OTA with EN low
* ----------------------------------------------------------------------------
* powerdown.sp   current from VDD and IREF, EN low
* ----------------------------------------------------------------------------

* IREF keeps its value with EN low and flows to VSS through the bias cell's
* diode, so it counts with the supply's current. The buffer and its load
* are those of the op bench.

vdd  vdd  0 {vdd}
vref ref  0 {vdd}
ven  en   0 0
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
op
let ipd_na = (abs(i(vdd)) + abs(i(vref))) * 1e9
print ipd_na

* the header's side of the supply, on a net of the schematic
let vdda_mv = v(xdut.vdda) * 1e3
print vdda_mv
.endc
.end
