* ============================================================================
* startup.sp    Power-up settling with VCM before and with VDD
* ============================================================================
.include $ROOT/benches/harness.inc

* ----------------------------------------------------------------------------
* Power-up timing
* ----------------------------------------------------------------------------
* vcm_early is VCM before VDD starts: 0.9 V for the first order, 0 V for the
* second, where VCM rides up with VDD. VCM takes 1 us to reach vcm_early
* because uic starts every node at 0 V.
.param ton=10u tramp=10u vcm_early={vcm}
.param trst={ton + 0.9*tramp + 20u}

* The DC values are the steady pins, which the operating point takes.
VDD  vdd     0 dc {vdd}   pwl(0 0 {ton} 0 {ton + tramp} {vdd})
VCMS vcm_src 0 dc {vcm}   pwl(0 0 1u {vcm_early} {ton} {vcm_early} {ton + tramp} {vcm})
VIN  vin_src vcm_src 0
VIBS vbias   0 dc {vdd}   pwl(0 0 {ton} 0 {ton + tramp} {vdd})
IIB  vbias   ibias dc {ibias} pwl(0 0 {ton} 0 {ton + tramp} {ibias})
VRST rst_src 0 dc {vdd}   pwl(0 0 {trst} 0 {trst + 10n} {vdd})

.control
op
write startup_op.raw v(lp) v(hp) v(bp) v(bs) v(ap)

save v(vdd) v(lp) v(hp) v(bp) v(bs) v(ap)
tran 20n 300u 0 100n uic
write startup_vcm_first.raw v(vdd) v(lp) v(hp) v(bp) v(bs) v(ap)

alterparam vcm_early=0
reset
save v(vdd) v(lp) v(hp) v(bp) v(bs) v(ap)
tran 20n 300u 0 100n uic
write startup_vcm_with.raw v(vdd) v(lp) v(hp) v(bp) v(bs) v(ap)
.endc
.end
