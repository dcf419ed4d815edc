* ============================================================================
* vcm_last.sp    Power-up with VCM settling after VDD
* ============================================================================
.include $ROOT/benches/harness.inc

* ----------------------------------------------------------------------------
* Power-up timing
* ----------------------------------------------------------------------------
.param ton=2u tramp=10u tcm=100u
.param tvcm={ton + tramp}
.param trst={tvcm + tcm + 20u}

VDD  vdd     0 pwl(0 0 {ton} 0 {ton + tramp} {vdd})
VCMS vcm_src 0 pwl(0 0 {tvcm} 0 {tvcm + tcm} {vcm})
VIN  vin_src vcm_src 0
VIBS vbias   0 pwl(0 0 {ton} 0 {ton + tramp} {vdd})
IIB  vbias   ibias pwl(0 0 {ton} 0 {ton + tramp} {ibias})
VRST rst_src 0 pwl(0 0 {trst} 0 {trst + 10n} {vdd})

.control
save v(vdd) v(vcm) v(vin) v(rst_n) v(lp) v(hp) v(bp) v(bs) v(ap)
+    v(xdut.x1) v(xdut.x2) v(xdut.z_bs) v(xdut.z_hp) v(xdut.z_bp) v(xdut.z_lp) v(xdut.z_ap)
+    v(xdut.xbs.xin_g1) v(xdut.xbs.xin_g2) v(xdut.xhp.xin_g1) v(xdut.xhp.xin_g2)
+    v(xdut.xbp.xin_g1) v(xdut.xbp.xin_g2) v(xdut.xlp.xin_g1) v(xdut.xlp.xin_g2)
+    v(xdut.xap.xin_g1) v(xdut.xap.xin_g2)
tran 20n 300u 0 100n uic
write vcm_last.raw all
.endc
.end
