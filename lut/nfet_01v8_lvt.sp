gm/ID sweep of nfet_01v8_lvt
* ----------------------------------------------------------------------------
* nfet_01v8_lvt.sp   gm/ID sweep of nfet_01v8_lvt
* ----------------------------------------------------------------------------

* Kit section, temperature and drain grid of the run
.include run.spi

* Every junction diode carries gmin in parallel, and the default 1e-12 S
* passes more current than the reverse leakage, so gmin is lowered to let
* ibs and ibd read the junctions alone.
.options gmin=1e-15

* Sizes are written as plain numbers, as the project's netlists and Magic's
* extraction write them. Every grid length from 0.5 um up lies on an edge
* between two of the kit's length bins, and ngspice takes the bin that starts
* at a length written as a number, but the bin that ends there when the length
* or width comes from a .param expression. At ss and ff the two bins differ
* (by 2.9 % in current for the pfet at 0.5 um, ss 0 C), so an expression here
* gave tables that no netlist of the project reproduces.
* W = 10 um; as = ad = 0.29 um x W; ps = pd = 2 (W + 0.29) um

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------

* One device per gate length, instance named by L in nm, all on one bias
xl350  d g 0 b sky130_fd_pr__nfet_01v8_lvt W=10 L=0.35 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl500  d g 0 b sky130_fd_pr__nfet_01v8_lvt W=10 L=0.5  nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl1000 d g 0 b sky130_fd_pr__nfet_01v8_lvt W=10 L=1    nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl2000 d g 0 b sky130_fd_pr__nfet_01v8_lvt W=10 L=2    nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl4000 d g 0 b sky130_fd_pr__nfet_01v8_lvt W=10 L=4    nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

vgs  g 0 0
vds  d 0 0
vsb  0 b 0

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
save v(g) v(d) v(b)
foreach inst xl350 xl500 xl1000 xl2000 xl4000
  foreach value id gm gds gmbs cgg vth ibs ibd
    save @m.{$inst}.msky130_fd_pr__nfet_01v8_lvt[{$value}]
  end
end

set wr_singlescale
set wr_vecnames
foreach vsb_value -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05
  alter vsb dc = $vsb_value
  dc vgs 0 0.6 0.05 vds $&drain_first $&drain_last $&drain_step
  wrdata sweep.txt all
  set appendwrite
  unset wr_vecnames
  destroy
end
.endc

.end
