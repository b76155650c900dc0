junction share of a drawn input pair at one corner
* ----------------------------------------------------------------------------
* fingers.sp   rail voltage and bulk current of a drawn pair
* ----------------------------------------------------------------------------

* The runner puts the corner's .lib and .temp lines in front of this deck,
* includes the pair subcircuit that tiles writes, and sets wtotal (um of
* channel width of both devices) and sarea (um2 of n+ diffusion on the
* source). Both devices of the pair have their gates and drains at VCM, so
* the pair stands for M9 and M10 and for M11 and M12 at the same density.

vdd vdd 0 0.6
vg  g   0 0.3
vd  d   0 0.3
vb  b   0 0
xpair d d g g 0 b @pair@

* Parasitic vertical NPN of a 1 um2 emitter, scaled by the source area
vbq bq 0 0
vcq cq 0 0.6
xq  cq bq 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00

.control
set noaskquit

* NPN collector current against its base voltage, less its value at zero
* base bias, which is the deep n-well's reverse leakage
dc vbq -0.6 0.9 0.001
meas dc ic_leak find i(vcq) at=0
let icq = ic_leak - i(vcq)
set npn_plot = $curplot

* Bulk voltage, bulk current and NPN current at each density, in A per um
* of width
dc vb -0.6 0.9 0.001
set pair_plot = $curplot
let id = -i(vd)
let ib = -i(vb)
foreach j 21 22 25
  let tj = $j * 1e-9 * wtotal
  set target = "$&tj"
  meas dc vbn_j find v(b) when id=$target rise=1
  meas dc ib_j find ib when id=$target rise=1
  let share = ib_j / tj
  echo "vbn_at_$j $&vbn_j"
  echo "ijun_share_at_$j $&share"
  set rail = "$&vbn_j"
  setplot $npn_plot
  meas dc ic_j find icq at=$rail
  let npn = ic_j * sarea / $target
  echo "npn_share_at_$j $&npn"
  setplot $pair_plot
end
.endc
.end
