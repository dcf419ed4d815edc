* ============================================================================
* harness.inc    Ramuf pins, bench sources and output loads
* ============================================================================
* The deck drives vdd, vcm_src, ibias, vin_src and rst_src; steady benches
* take the first three from supplies.inc. The DDTA and the bias cell come from
* the netlist that the run simulates, so the deck includes that first.

.include $ROOT/spice/ramuf.spice

.param code=12 vcm=0.9 ibias=5u

* ----------------------------------------------------------------------------
* VCM source resistance
* ----------------------------------------------------------------------------
RCM  vcm_src vcm 100

* ----------------------------------------------------------------------------
* Input, trim and reset through their source resistances
* ----------------------------------------------------------------------------
* trim bits follow VDD, so they stay legal during a supply ramp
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
* Filter and pin loads
* ----------------------------------------------------------------------------
XDUT vdd 0 ibias vcm vin lp hp bp bs ap trim4 trim3 trim2 trim1 trim0 rst_n ramuf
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
.nodeset v(xdut.xbs.xin_g1)={vcm} v(xdut.xbs.xin_g2)={vcm}
.nodeset v(xdut.xhp.xin_g1)={vcm} v(xdut.xhp.xin_g2)={vcm}
.nodeset v(xdut.xbp.xin_g1)={vcm} v(xdut.xbp.xin_g2)={vcm}
.nodeset v(xdut.xlp.xin_g1)={vcm} v(xdut.xlp.xin_g2)={vcm}
.nodeset v(xdut.xap.xin_g1)={vcm} v(xdut.xap.xin_g2)={vcm}
.nodeset v(xdut.x1)={vcm} v(xdut.x2)={vcm}
.nodeset v(xdut.z_bs)={vcm} v(xdut.z_hp)={vcm} v(xdut.z_bp)={vcm} v(xdut.z_lp)={vcm} v(xdut.z_ap)={vcm}

* ----------------------------------------------------------------------------
* Linear solver
* ----------------------------------------------------------------------------
* KLU: under SPARSE 1.3 most operating points of this netlist fell to gmin
* stepping (design notes, section 10.1). Noise decks select SPARSE again.
.options klu
