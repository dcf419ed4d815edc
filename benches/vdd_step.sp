* ============================================================================
* vdd_step.sp    Supply steps between 1.98 V and 1.62 V
* ============================================================================
.include $ROOT/benches/harness.inc

* ----------------------------------------------------------------------------
* Supply timing
* ----------------------------------------------------------------------------
.param vhigh=1.98 vlow=1.62
.param ton=2u tramp=10u tedge=10u
.param trst={ton + tramp + 20u}
.param tfall=120u trise=300u

VDD  vdd     0 pwl(0 0 {ton} 0 {ton + tramp} {vhigh} {tfall} {vhigh}
+                  {tfall + tedge} {vlow} {trise} {vlow} {trise + tedge} {vhigh})
VCMS vcm_src 0 pwl(0 0 1u {vcm})
VIN  vin_src vcm_src 0
EIBS vbias   0 vdd 0 1
IIB  vbias   ibias pwl(0 0 {ton} 0 {ton + tramp} {ibias})

* RST_N high follows VDD through the steps
VREL release 0 pwl(0 0 {trst} 0 {trst + 10n} 1)
BRST rst_src 0 v = v(vdd)*v(release)

.control
save v(vdd) v(lp) v(hp) v(bp) v(bs) v(ap) i(vdd)
tran 20n 480u 0 100n uic
write vdd_step.raw v(vdd) v(lp) v(hp) v(bp) v(bs) v(ap) i(vdd)

* steady current at the low supply, from its own power-up
alterparam vhigh=1.62
reset
save v(vdd) i(vdd)
tran 20n 120u 0 100n uic
write vdd_step_low.raw v(vdd) i(vdd)
.endc
.end
