* ============================================================================
* step.sp    Full-scale square wave and return to rest
* ============================================================================
.include $ROOT/benches/harness.inc
.include $ROOT/benches/supplies.inc

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------
* 10 us at VCM, eight half periods of a 10 kHz square wave of +-200 mV with
* 10 ns edges, then VCM again for 150 us
.param ain=0.2 tedge=10n t0=10u thalf=50u
.param tback={t0 + 8*thalf}
VIN  vin_src 0 pwl(0 {vcm} {t0} {vcm} {t0 + tedge} {vcm + ain}
+ {t0 + 1*thalf} {vcm + ain} {t0 + 1*thalf + tedge} {vcm - ain}
+ {t0 + 2*thalf} {vcm - ain} {t0 + 2*thalf + tedge} {vcm + ain}
+ {t0 + 3*thalf} {vcm + ain} {t0 + 3*thalf + tedge} {vcm - ain}
+ {t0 + 4*thalf} {vcm - ain} {t0 + 4*thalf + tedge} {vcm + ain}
+ {t0 + 5*thalf} {vcm + ain} {t0 + 5*thalf + tedge} {vcm - ain}
+ {t0 + 6*thalf} {vcm - ain} {t0 + 6*thalf + tedge} {vcm + ain}
+ {t0 + 7*thalf} {vcm + ain} {t0 + 7*thalf + tedge} {vcm - ain}
+ {tback} {vcm - ain} {tback + tedge} {vcm})
VRST rst_src 0 {vdd}

.control
save v(vin) v(vcm) v(lp) v(hp) v(bp) v(bs) v(ap) v(xdut.x1) v(xdut.x2) v(xdut.z_hp)
* at most 250 ns a step: the figures are levels settled over 50 us
* ends 150 us after the return to VCM
tran 50n 560u 0 250n
write step.raw v(vin) v(vcm) v(lp) v(hp) v(bp) v(bs) v(ap) v(xdut.x1) v(xdut.x2) v(xdut.z_hp)
.endc
.end
