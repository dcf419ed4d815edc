* ============================================================================
* l5_rset.sp    Tapped Rset and force tree drop
* ============================================================================
.include $ROOT/benches/ddta.inc
.param swing=0

VY1 y1 vcm dc {swing}
VY2 y2 vcm dc 0
VY3 y3 vcm dc 0
VIO o vcm 0

* ----------------------------------------------------------------------------
* Lone unit of the kit, at one unit's share of the swing
* ----------------------------------------------------------------------------
VU  unit_top vcm dc {swing/(37+code)}
XRU unit_top vcm 0 sky130_fd_pr__res_high_po_1p41 L=3.23

.control
set width=600
foreach code 0 12 31
  alterparam code = $code
  foreach peak -0.25 0.25
    alterparam swing = $peak
    reset
    op
    echo "# operating point: code $code, y1 $peak V"
    print all
    echo "# end of operating point"
  end
end
.endc
.end
