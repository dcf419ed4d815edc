* ============================================================================
* model_ddta.inc    One DDTA in its filter loads, for the model
* ============================================================================
* The deck that includes this sets the cells, the corner and the analysis.

.param code=12 vcm=0.9 ibias=5u ramp=0 cm=0

* ----------------------------------------------------------------------------
* Supplies, references and trim
* ----------------------------------------------------------------------------
VDD  vdd   0 {vdd}
VCMS vcm   0 {vcm}
IIB  vdd   ibias {ibias}
VRST rst_n 0 {vdd}
VT0  t0 0 {vdd*(code%2)}
VT1  t1 0 {vdd*(floor(code/2)%2)}
VT2  t2 0 {vdd*(floor(code/4)%2)}
VT3  t3 0 {vdd*(floor(code/8)%2)}
VT4  t4 0 {vdd*(floor(code/16)%2)}

* ----------------------------------------------------------------------------
* Bias cell and the DDTA, V-to-I on as in xhp and xbp
* ----------------------------------------------------------------------------
XB   vdd 0 ibias rst_n rstn ib ib_u2 ib_u3 ib_u4 ib_u5 ramuf_bias
XDUT vdd 0 ib rstn vcm vdd y1 y2 y3 z w o t0 t1 t2 t3 t4 ramuf_ddta
VU2 vdd ib_u2 0.9
VU3 vdd ib_u3 0.9
VU4 vdd ib_u4 0.9
VU5 vdd ib_u5 0.9

* ----------------------------------------------------------------------------
* Inputs and loads
* ----------------------------------------------------------------------------
* y inputs from ideal sources at VCM, as the z nodes and the 40 pF
* integrating nodes that drive them are low impedances against 0.5 pF
VY1 y1 y1r dc 0 ac 0
VRAMP y1r vcm pwl(0 0 5u 0 30u {-ramp} 80u {ramp} 105u 0)
* cm = 1 ramps y2 with y1, which moves the pair's common mode alone
VY2 y2 y2r dc 0 ac 0
ECM y2r vcm y1r vcm {cm}
VY3 y3 vcm dc 0 ac 0

* two MI-MOST inputs and wire on z, a pin load on w
CZ  z 0 1p
CW  w 0 5p
RW  w vcm 1meg

* o into VCM through a sense source, the integrating node's level
VO  o vcm dc 0 ac 0
HIO io 0 VO 1

* ----------------------------------------------------------------------------
* Operating point aid
* ----------------------------------------------------------------------------
.nodeset v(xdut.xin_g1)={vcm} v(xdut.xin_g2)={vcm} v(z)={vcm}

* ----------------------------------------------------------------------------
* Linear solver
* ----------------------------------------------------------------------------
* KLU: under SPARSE 1.3 most operating points of this netlist fell to gmin
* stepping (design notes, section 10.1). Noise decks select SPARSE again.
.options klu
