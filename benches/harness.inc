* ============================================================================
* harness.inc    Ramuf pins, bench sources and output loads
* ============================================================================
* The deck defines VIN (from vin_src) and may override the parameters below.

.include $ROOT/build/ramuf_ddta.spice
.include $ROOT/spice/ramuf.spice

.param code=12 vcm=0.9 ibias=5u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------
VDD  vdd     0   {vdd}
VCMS vcm_src 0   {vcm}
RCM  vcm_src vcm 100
IIB  vdd     ibias {ibias}

* ----------------------------------------------------------------------------
* Input, trim and reset through their source resistances
* ----------------------------------------------------------------------------
RIN  vin_src vin 1k
VT0  t0_src 0 {vdd*(code%2)}
VT1  t1_src 0 {vdd*(floor(code/2)%2)}
VT2  t2_src 0 {vdd*(floor(code/4)%2)}
VT3  t3_src 0 {vdd*(floor(code/8)%2)}
VT4  t4_src 0 {vdd*(floor(code/16)%2)}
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
