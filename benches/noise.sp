* ============================================================================
* noise.sp    LP output noise from 1 to 100 kHz
* ============================================================================
.include $ROOT/benches/harness.inc
.include $ROOT/benches/supplies.inc

* KLU gives wrong .noise results; this deck keeps SPARSE 1.3
.options sparse

VIN  vin_src 0 dc {vcm} ac 1
VRST rst_src 0 {vdd}

.control
noise v(lp, vcm) vin dec 100 1k 100k 1
setplot noise1
wrdata lp_noise_density.txt onoise_spectrum
setplot noise2
let lp_noise_uvrms = 1e6*onoise_total
echo "lp_noise_uvrms = $&lp_noise_uvrms"
print all > noise_contributions.txt
.endc
.end
