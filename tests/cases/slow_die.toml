# ============================================================================
# slow_die.toml    Trim of a die with RC 28.1 % high
# ============================================================================
# Die model: fo(code) = fo_code16_hz * 53 / (37 + code),
# crossing = fo / (1 + excess_at_80k * fo / 80 kHz)

k_ap               = 1.03
rc_high_pct        = 28.1
fo_code16_hz       = 57700.0
ratio_code16       = 1.022
crossing_code16_hz = 56500.0
excess_at_80k      = 0.03

# Fixed k_ap, one code step
[fixed_k]
code       = 2
fo_est_khz = 78.5
error_pct  = -1.9
verify_ok  = false

# Frequency-scaled k with one recomputation
[scaled_k]
code      = 1
verify_ok = true
