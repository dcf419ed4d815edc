* ============================================================================
* stability.sp    Closed-loop responses of the DDTA loops
* ============================================================================
.include $ROOT/benches/stability.inc
.include $ROOT/benches/supplies.inc
VIN  vin_src 0 dc {vcm} ac 0
VRST rst_src 0 {vdd}

.control
* The V-to-I's sense node is saved where the netlist has one; ngspice passes
* over a missing one, and the script reads the netlist to know which.
save vin x1 x2 vcm y3_bs y3_hp y3_bp y3_lp y3_ap
+    z_bs z_hp z_bp z_lp z_ap bs hp bp lp ap xhp.f xbp.f
+    xhp.xvi_sense xbp.xvi_sense
op
foreach instance bs hp bp lp ap
  alter @vj{$instance}[acmag] = 1
  ac dec 40 10k 1g
  write stability_{$instance}.raw all
  alter @vj{$instance}[acmag] = 0
end

.endc
.end
