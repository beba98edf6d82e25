* =============================================================================
* th_bench.inc    supplies, reference and loads of th_top benches
* =============================================================================
*
* The deck gives the input sources vsp, vsn (before 200 Ohm), the logic sources (clk_s_src,
* clk_src, rst_n_src, mode_src, start_src, code bits), the SAR controls sar_src, sarb_src,
* sare_src, sarrst_src, sarrstb_src and the model seq_rtl.

.include ../spice/th_top.spice
.include sarload.inc
.include da.inc

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdda   vdda   0 {vdd}
vddd   vddd   0 {vddd}
vcmsrc vcmsrc 0 1.2
rcm    vcmsrc vcm 50

* ----------------------------------------------------------------------------
* Inputs through their source impedance
* ----------------------------------------------------------------------------
rsp vsp vinp 200
rsn vsn vinn 200
rclks clk_s_src clk_s 50
rclk  clk_src   clk   50
rrst  rst_n_src rst_n 50
rmode mode_src  mode  50
rstrt start_src start 50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut vdda 0 vddd vcm vinp vinn outp outn atp atn clk_s clk rst_n mode start
+ ts3 ts2 ts1 ts0 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 th_top

* ----------------------------------------------------------------------------
* Operating-point start
* ----------------------------------------------------------------------------
* In track the boost capacitor's top plate reaches only gates and reverse junctions, so its
* DC level rests on leakage and Newton fails from a zero start. The nodeset is a start only.
.nodeset v(xdut.xana.xswp.bt)=3.1 v(xdut.xana.xswn.bt)=3.1 v(xdut.xana.xswp.g)=3.1
+ v(xdut.xana.xswn.g)=3.1
* phasegen's stack nodes between two off PMOS rest on leakage, and gmin stepping ran into NaN
* from them in some states and corners. This nodeset is a start only, as the one above.
.nodeset v(xdut.xana.xphase.e1)=1 v(xdut.xana.xphase.e2)=1 v(xdut.xana.xphase.h1)=1
+ v(xdut.xana.xphase.h2)=1 v(xdut.xana.xphase.o1)=1 v(xdut.xana.xphase.o2)=1
+ v(xdut.xana.xphase.o3)=1 v(xdut.xana.xphase.q1)=1 v(xdut.xana.xphase.q2)=1
* The amplifier's cascode bias nc and its PMOS reference pb feed each other and also rest at zero
* current. With holdamp extracted at typ, gmin and source stepping lost the operating point from
* a zero start, while the same netlist without its wiring capacitors, or with any of nc, pb or
* tail started, found the same solution. This nodeset is a start only, as the ones above.
.nodeset v(xdut.xana.xamp.nc)=1.1

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
xload vdda 0 vcm outp outn sar sarb sare sarrst sarrstb sarload
rsar   sar_src     sar     50
rsarb  sarb_src    sarb    50
rsare  sare_src    sare    50
rsarr  sarrst_src  sarrst  50
rsarrb sarrstb_src sarrstb 50

* Tester: pad, package and tester input, off chip
ctp atp 0 10p
ctn atn 0 10p
