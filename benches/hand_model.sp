operating point of the OTA for the hand model
* ----------------------------------------------------------------------------
* hand_model.sp   gm, gds and gmbs dump of the OTA as a buffer
* ----------------------------------------------------------------------------

* hand_model.py puts the models, the netlist and the corner in front of this
* deck, and writes one echo line per device figure in place of @probes@.
* Each line goes to hand_model.op as 'PATH FIGURE = VALUE'.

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
op
echo "* hand_model.op   device figures at the operating point" > hand_model.op
@probes@
.endc
.end
