* ============================================================================
* stability_follower.sp    Follower closed loops over the pins' load range
* ============================================================================
.include $ROOT/benches/stability.inc
.include $ROOT/benches/supplies.inc
VIN  vin_src 0 dc {vcm} ac 0
VRST rst_src 0 {vdd}

.control
* W/Z does not depend on what drives z, so every injection is on at once.
save z_bs z_hp z_bp z_lp z_ap bs hp bp lp ap
foreach instance bs hp bp lp ap
  alter @vj{$instance}[acmag] = 1
end
foreach load 0 0.2p 0.5p 1p 2p 5p
  foreach pin lp hp bp bs ap
    alter c{$pin} = $load
  end
  ac dec 40 1meg 1g
  write follower_{$load}.raw all
end
.endc
.end
