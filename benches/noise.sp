input-referred noise of the OTA as a unity-gain buffer
* ----------------------------------------------------------------------------
* noise.sp   input-referred noise density at 1 kHz
* ----------------------------------------------------------------------------

* The body of the kit's res_xhigh_po is a behavioural element, which is
* noiseless in ngspice, so vn_nv leaves out the thermal noise of R1, R2 and
* Rc. Only the strips' contact heads are noisy.
*
* ngspice's measure does not read a noise plot, so the figure is the one
* frequency of the analysis. A run without a positive density at 1 kHz
* quits with an error, which voids it.

vdd  vdd  0 {vdd}
vref ref  0 {vdd}
ven  en   0 {vdd}
iref ref  iref 27.5n
vinp inp  0 dc 0.3 ac 1

xdut vdd 0 inp out out en iref vbn vnr vl ota
cl   out  0 2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn vbn  0 1t
rvnr vnr  0 1t
rvl  vl   0 1t

.control
set noaskquit
let vn_nv = 0
noise v(out) vinp dec 1 1k 1k
let vn_nv = inoise_spectrum * 1e9
if vn_nv > 0
  print vn_nv
else
  echo "Error: no input-referred noise density at 1 kHz"
  quit 1
end
.endc
.end
