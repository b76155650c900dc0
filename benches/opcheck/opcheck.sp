operating-point check of the OTA
* ----------------------------------------------------------------------------
* opcheck.sp   device operating points of the OTA as a buffer
* ----------------------------------------------------------------------------

* The runner puts the corner's model lines, the netlist and the subcircuit
* ota_opcheck in front of this deck, and writes one probe per device figure
* in place of the line @probes@. ota_opcheck is the cell ota with a 0 V
* source in the core's supply, so the core's current is a port current.

vdd  vdd  0 {vdd}
vref ref  0 {vdd}
ven  en   0 {vdd}
iref ref  iref 27.5n
vinp inp  0 0.3

xdut vdd 0 inp out out en iref vbn vnr vl ota_opcheck
cl   out  0 2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn vbn  0 1t
rvnr vnr  0 1t
rvl  vl   0 1t

* Parasitic vertical NPN of a 1 um2 emitter at each rail's voltage and at
* zero base bias. The base is driven by a buffer, so the rails carry no
* base current.
ebn  bbn  0 vbn 0 1
enr  bnr  0 vnr 0 1
evl  bvl  0 vl  0 1
vcbn cbn  0 {vdd}
vcnr cnr  0 {vdd}
vcvl cvl  0 {vdd}
vczr czr  0 {vdd}
xqbn cbn bbn 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqnr cnr bnr 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqvl cvl bvl 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00
xqzr czr 0   0 0 sky130_fd_pr__npn_05v5_W1p00L1p00

.control
set noaskquit
set numdgt = 10
op

* Port currents and net voltages
let i_vdd = -i(vdd)
let i_ref = -i(vref)
let i_core = i(v.xdut.vcore)
let v_vbn = v(vbn)
let v_vnr = v(vnr)
let v_vl = v(vl)
let v_x1 = v(xdut.xcore.x1)
let v_x2 = v(xdut.xcore.x2)
let v_vx = v(xdut.xcore.vx)
let v_out = v(out)
let v_y2 = v(xdut.xcore.y2)
let npn_vbn = i(vczr) - i(vcbn)
let npn_vnr = i(vczr) - i(vcnr)
let npn_vl = i(vczr) - i(vcvl)
print i_vdd i_ref i_core
print v_vbn v_vnr v_vl v_x1 v_x2 v_vx v_out v_y2
print npn_vbn npn_vnr npn_vl

* Device figures
@probes@
.endc
.end
