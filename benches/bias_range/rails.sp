bias range of the bulk rails at one corner
* ----------------------------------------------------------------------------
* rails.sp   rail voltages, junction and NPN shares, load window
* ----------------------------------------------------------------------------

* The runner puts the corner's .lib and .temp lines in front of this deck,
* writes the gate length in place of @length@ and runs it once per corner
* and length. Every figure is printed as "figure l_um value". Sizes are
* written as numbers, because every length of the study lies on an edge of
* the kit's length bins, and a .param expression there takes the other bin,
* which differs at ss and ff.

.param vdd = 0.6
.param vcm = 0.3

* Densities in A per um of width: the input device M9 and the
* cross-coupled device M11 of the half circuit. VBN is also found for the
* densities of the list in the control section. vfixed is the bulk bias of
* the spread check.
.csparam cj9    = 22n
.csparam cj11   = 11n
.csparam w9     = 50
.csparam vfixed = 0.2

* Diffusion of a single 0.29 um column, as = ad = 0.29 W, ps = pd = 2 (W + 0.29)

vdd  vdd 0 {vdd}
vg   g   0 {vcm}

* M9 alone, drain and gate at VCM, bulk swept
vd9  d9  0 {vcm}
vb9  b9  0 0
xm9  d9 g 0 b9 sky130_fd_pr__nfet_01v8_lvt W=50 L=@length@ nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* The same device with the diffusion of the primitives' shared columns,
* where each 0.29 um column serves two fingers
vd9s d9s 0 {vcm}
vbs9 b9 b9s 0
xm9s d9s g 0 b9s sky130_fd_pr__nfet_01v8_lvt W=50 L=@length@ nf=1 ad=7.25 as=7.25 pd=50.29 ps=50.29

* Parasitic vertical NPN of a 1 um2 emitter: n+ source, p-well, deep n-well.
* Its collector current is taken as the rise over the value at zero base
* bias, which leaves out the reverse leakage of the deep n-well.
vbq  bq  0 0
vcq  cq  0 {vdd}
xq   cq bq 0 0 sky130_fd_pr__npn_05v5_W1p00L1p00

* Stage 1 half circuit with X held at VCM: M9, the load M1 (4/1, bulk on
* gate), R1, the PMOS source I_S into VX, and M6 (25 um, gate at VCM,
* bulk VL). M1 is 16/1, whose density of about 0.07 uA/um lies inside
* its VSG window at every corner.
vxf  x   0 {vcm}
vbh  bh  0 0
xm9h x g 0 bh sky130_fd_pr__nfet_01v8_lvt W=50 L=@length@ nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
xm1  x vx vdd vx sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
r1   x  vx 2meg
is   vdd vx 550n
v6s  vx d6 0
vbl  bl 0 0
xm6  d6 g 0 bl sky130_fd_pr__nfet_01v8_lvt W=25 L=@length@ nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58

* PMOS load alone, bulk on gate, drain at VCM, as wide as M1 so that it
* lies in the same width bin of the model
vd1  d1  0 {vcm}
vgl  gl  0 0
xm1d d1 gl vdd gl sky130_fd_pr__pfet_01v8_lvt W=16 L=@length@ nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Stage 2 cross-coupled device, gate, bulk and drain at VCM, 10 um wide
xm12 g g 0 g sky130_fd_pr__nfet_01v8_lvt W=10 L=@length@ nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set noaskquit
let t9  = cj9 * w9
let t11 = cj11 * w9
let area9 = 0.29 * w9
set l = @length@

* Stage 2 cross-coupled device, per um of width
op
let i12 = @m.xm12.msky130_fd_pr__nfet_01v8_lvt[id] / 10
let gmb12 = @m.xm12.msky130_fd_pr__nfet_01v8_lvt[gmbs] / 10
echo "i12_per_w $l $&i12"
echo "gmb12_per_w $l $&gmb12"

* M9 at the fixed bulk bias, and the bulk voltages of VBN and VNR
dc vb9 -0.6 0.9 0.001
let id9 = -i(vd9)
let id9s = -i(vd9s)
let ib9s = i(vbs9)
let ib9 = -i(vb9) - ib9s
meas dc i_fixed find id9 at=$&vfixed
meas dc vbn find v(b9) when id9=$&t9 rise=1
meas dc ij_vbn find ib9 when id9=$&t9 rise=1
meas dc vnr find v(b9) when id9=$&t11 rise=1
meas dc ij_vnr find ib9 when id9=$&t11 rise=1
set vbn_s = "$&vbn"
set vnr_s = "$&vnr"
foreach j 5 10 15 20 22 25 30 50
  let tj = $j * 1e-9 * w9
  meas dc vbn_j find v(b9) when id9=$&tj rise=1
  meas dc ij_j find ib9 when id9=$&tj rise=1
  let sjj = ij_j / tj
  echo "vbn_at_$j $l $&vbn_j"
  echo "ijun_share_at_$j $l $&sjj"
  meas dc ijs_j find ib9s when id9s=$&tj rise=1
  let sjs = ijs_j / tj
  echo "ijun_shared_share_at_$j $l $&sjs"
end
let i9f = i_fixed / w9
let sj9 = ij_vbn / t9
let sj11 = ij_vnr / t11
echo "i9_fixed_per_w $l $&i9f"
echo "vbn $l $&vbn"
echo "ijun_vbn_share $l $&sj9"
echo "vnr $l $&vnr"
echo "ijun_vnr_share $l $&sj11"

* NPN collector current at each rail, scaled to the source area
dc vbq -0.6 0.9 0.001
meas dc ic_leak find i(vcq) at=0
let icq = ic_leak - i(vcq)
meas dc ic_vbn find icq at=$vbn_s
meas dc ic_vnr find icq at=$vnr_s
let sn9 = ic_vbn * area9 / t9
let sn11 = ic_vnr * area9 / t11
echo "npn_vbn_share $l $&sn9"
echo "npn_vnr_share $l $&sn11"

* Half circuit: VL, the current of M6 and VX with X at VCM
alter vbh = $vbn_s
dc vbl -0.6 0.9 0.001
let ix = i(vxf)
let i6v = i(v6s)
meas dc vl find v(bl) when ix=0
meas dc i6 find i6v when ix=0
meas dc vxv find v(vx) when ix=0
echo "vl $l $&vl"
echo "i6 $l $&i6"
echo "vx $l $&vxv"

* Load density at VSG of 0.1 V and of 0.5 V
dc vgl 0 0.6 0.001
let i1 = abs(i(vd1)) / 16
meas dc j1_at_100mv find i1 at=0.5
meas dc j1_at_500mv find i1 at=0.1
echo "j1_vsg_100mv $l $&j1_at_100mv"
echo "j1_vsg_500mv $l $&j1_at_500mv"
.endc
.end
