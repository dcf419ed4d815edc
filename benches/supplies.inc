* ============================================================================
* supplies.inc    Steady supply, VCM and bias current
* ============================================================================
VDD  vdd     0 {vdd}
VCMS vcm_src 0 {vcm}
* IBIAS comes from its own source, so I(VDD) is the macro's own current
VIBS vbias   0 {vdd}
IIB  vbias   ibias {ibias}
