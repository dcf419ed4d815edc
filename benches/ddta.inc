* ============================================================================
* ddta.inc    One DDTA with its bias cell, for block benches
* ============================================================================
* The deck defines the y inputs and the load on O.

.include $ROOT/build/ramuf_ddta.spice

.param code=12 vcm=0.9 ibias=5u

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
* Bias cell and the DDTA under test
* ----------------------------------------------------------------------------
XB   vdd 0 ibias rst_n rstn ib ib_u2 ib_u3 ib_u4 ib_u5 ramuf_bias
XDUT vdd 0 ib rstn vcm vdd y1 y2 y3 z w o t0 t1 t2 t3 t4 ramuf_ddta
* unused bias outputs held where their DDTAs would hold them
VU2 vdd ib_u2 0.9
VU3 vdd ib_u3 0.9
VU4 vdd ib_u4 0.9
VU5 vdd ib_u5 0.9
* next stage's MI-MOST input on w
CW w 0 5p
RW w vcm 1meg

