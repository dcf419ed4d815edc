* ============================================================================
* l5_rset.sp    Tapped Rset, force tree drop and F capacitance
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
XRU unit_top vcm 0 sky130_fd_pr__res_high_po_1p41 L=3.225

* ----------------------------------------------------------------------------
* A second DDTA, disabled, with F driven: the capacitance on F
* ----------------------------------------------------------------------------
* With EN low its mirror and loop are off, so the source at F sees only what
* hangs on F: the string's top, the mirror drains and pair A's gate.
XCAP vdd 0 ib_u2 rstn vcm 0 vcm vcm vcm zc wc oc t0 t1 t2 t3 t4 ramuf_ddta
VF   xcap.f 0 dc {vcm} ac 1
VOC  oc vcm 0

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
foreach code 0 31
  alterparam code = $code
  alterparam swing = 0
  reset
  ac lin 1 80k 80k
  let cap = -imag(i(vf))/(2*pi*80e3)
  echo "# capacitance: code $code, $&cap F"
end
.endc
.end
