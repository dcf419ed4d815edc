* ============================================================================
* stability.inc    Five DDTAs on their filter loads, outer loops open
* ============================================================================
* The deck includes ramuf_ddta and the leaf cells, and drives vdd, vcm_src,
* ibias, vin_src and rst_src.

.param code=12 vcm=0.9 ibias=5u

* ----------------------------------------------------------------------------
* VCM, input, trim and reset
* ----------------------------------------------------------------------------
* VCM is driven stiff. Through the filter bench's 100 ohm, the o and Rset
* currents of the DDTAs tied to VCM would reach their own inputs, and with
* the yf wire open that path turns the low-frequency loop gain positive.
VCMW vcm_src vcm 0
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
* Bias and the five DDTAs
* ----------------------------------------------------------------------------
xbias vdd 0 ibias rst_n rstn ib_bs ib_hp ib_bp ib_lp ib_ap ramuf_bias

* The y inputs that take X1 and X2 in the filter sit at VCM, so the biquad
* loop is open and each DDTA's own loops are the only ones left.
*     supply bias  reset vcm y1   y2   y3  z    w  o   trim
xbs  vdd 0 ib_bs rstn  vcm vin  vcm  vcm z_bs bs vcm trim0 trim1 trim2 trim3 trim4 ramuf_ddta
xhp  vdd 0 ib_hp rstn  vcm z_bs vcm  vcm z_hp hp x1  trim0 trim1 trim2 trim3 trim4 ramuf_ddta
xbp  vdd 0 ib_bp rstn  vcm vcm  vcm  vcm z_bp bp x2  trim0 trim1 trim2 trim3 trim4 ramuf_ddta
xlp  vdd 0 ib_lp rstn  vcm vcm  vcm  vcm z_lp lp vcm trim0 trim1 trim2 trim3 trim4 ramuf_ddta
xap  vdd 0 ib_ap rstn  vcm z_bs z_bp vcm z_ap ap vcm trim0 trim1 trim2 trim3 trim4 ramuf_ddta

* ----------------------------------------------------------------------------
* Cap nodes and pin loads
* ----------------------------------------------------------------------------
* With the biquad open nothing sets the DC of X1 and X2, so an inductor holds
* each at VCM. The two nodes must drive no input, because each is an open
* integrator with a 25 Hz tank that would close a loop through VCM.
C1   x1 0 40p
C2   x2 0 40p
L1   x1 vcm 1e6
L2   x2 vcm 1e6
CW_ZBS z_bs 0 10f
CW_ZBP z_bp 0 10f
CLP  lp 0 5p
CHP  hp 0 5p
CBP  bp 0 5p
CBS  bs 0 5p
CAP  ap 0 5p
RLP  lp vcm 1meg
RHP  hp vcm 1meg
RBP  bp vcm 1meg
RBS  bs vcm 1meg
RAP  ap vcm 1meg
