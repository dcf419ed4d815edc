* ============================================================================
* stability.inc    The filter with an injection at each y1
* ============================================================================
* Same DDTAs, capacitors and loads as spice/ramuf.spice and the harness, with
* a series source at the y3 input of every DDTA, which stability.sp turns on
* one at a time. The sources sit on y3, which every DDTA takes from VCM.
* Another DDTA's input capacitor carries part of any drive on its gate back
* into the z that feeds it, so two sources on together would spoil each
* other's DDA and V-to-I responses; the follower deck turns them all on, as
* W/Z does not depend on what drives z. The deck drives vdd, vcm_src, ibias
* and rst_src.

.param code=12 vcm=0.9 ibias=5u

* ----------------------------------------------------------------------------
* Pins through their source resistances
* ----------------------------------------------------------------------------
RCM  vcm_src vcm 100
RIN  vin_src vin 1k
ET0  t0_src 0 vdd 0 {(code%2)}
ET1  t1_src 0 vdd 0 {(floor(code/2)%2)}
ET2  t2_src 0 vdd 0 {(floor(code/4)%2)}
ET3  t3_src 0 vdd 0 {(floor(code/8)%2)}
ET4  t4_src 0 vdd 0 {(floor(code/16)%2)}
RT0  t0_src trim0 1k
RT1  t1_src trim1 1k
RT2  t2_src trim2 1k
RT3  t3_src trim3 1k
RT4  t4_src trim4 1k
RRST rst_src rst_n 1k

* ----------------------------------------------------------------------------
* Injections
* ----------------------------------------------------------------------------
VJBS y3_bs vcm dc 0 ac 0
VJHP y3_hp vcm dc 0 ac 0
VJBP y3_bp vcm dc 0 ac 0
VJLP y3_lp vcm dc 0 ac 0
VJAP y3_ap vcm dc 0 ac 0

* ----------------------------------------------------------------------------
* Bias and DDTAs
* ----------------------------------------------------------------------------
xbias vdd 0 ibias rst_n rstn ib_bs ib_hp ib_bp ib_lp ib_ap ramuf_bias
* The V-to-I cells of xbs, xlp and xap are off, as in the filter.
*     supply bias  reset vcm en  y1   y2   y3    z    w  o   trim
xbs  vdd 0 ib_bs rstn  vcm 0   vin  x1   y3_bs z_bs bs vcm trim0 trim1 trim2 trim3 trim4 ramuf_ddta
xhp  vdd 0 ib_hp rstn  vcm vdd z_bs x2   y3_hp z_hp hp x1  trim0 trim1 trim2 trim3 trim4 ramuf_ddta
xbp  vdd 0 ib_bp rstn  vcm vdd x1   vcm  y3_bp z_bp bp x2  trim0 trim1 trim2 trim3 trim4 ramuf_ddta
xlp  vdd 0 ib_lp rstn  vcm 0   x2   vcm  y3_lp z_lp lp vcm trim0 trim1 trim2 trim3 trim4 ramuf_ddta
xap  vdd 0 ib_ap rstn  vcm 0   z_bs z_bp y3_ap z_ap ap vcm trim0 trim1 trim2 trim3 trim4 ramuf_ddta

* ----------------------------------------------------------------------------
* Integrating capacitors and wire loads
* ----------------------------------------------------------------------------
xc1a x1 0 sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc1b x1 0 sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc1c x1 0 sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc1d x1 0 sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc2a x2 0 sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc2b x2 0 sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc2c x2 0 sky130_fd_pr__cap_mim_m3_1 W=69 L=69
xc2d x2 0 sky130_fd_pr__cap_mim_m3_1 W=69 L=69
cw_x1   x1   0 20f
cw_x2   x2   0 20f
cw_zbs  z_bs 0 10f
cw_zbp  z_bp 0 10f
cw_rstn rstn 0 30f

* ----------------------------------------------------------------------------
* Pin loads
* ----------------------------------------------------------------------------
CLP lp 0 5p
CHP hp 0 5p
CBP bp 0 5p
CBS bs 0 5p
CAP ap 0 5p
RLP lp vcm 1meg
RHP hp vcm 1meg
RBP bp vcm 1meg
RBS bs vcm 1meg
RAP ap vcm 1meg

* ----------------------------------------------------------------------------
* Operating point aid
* ----------------------------------------------------------------------------
* Only their pseudo-resistors tie the MI-MOST gates to DC, and only the loop
* sets the integrating nodes, so ngspice's operating point starts them and the
* z nodes at VCM; from 0 V it fails and falls back to a transient that leaves
* the gates charged.
.nodeset v(xbs.xin_g1)={vcm} v(xbs.xin_g2)={vcm}
.nodeset v(xhp.xin_g1)={vcm} v(xhp.xin_g2)={vcm}
.nodeset v(xbp.xin_g1)={vcm} v(xbp.xin_g2)={vcm}
.nodeset v(xlp.xin_g1)={vcm} v(xlp.xin_g2)={vcm}
.nodeset v(xap.xin_g1)={vcm} v(xap.xin_g2)={vcm}
.nodeset v(x1)={vcm} v(x2)={vcm}
.nodeset v(z_bs)={vcm} v(z_hp)={vcm} v(z_bp)={vcm} v(z_lp)={vcm} v(z_ap)={vcm}

* ----------------------------------------------------------------------------
* Linear solver
* ----------------------------------------------------------------------------
* KLU: under SPARSE 1.3 most operating points of this netlist fell to gmin
* stepping (design notes, section 10.1). Noise decks select SPARSE again.
.options klu
