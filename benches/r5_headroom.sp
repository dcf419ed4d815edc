* ============================================================================
* r5_headroom.sp    Input pair and FVF tail headroom at the signal peaks
* ============================================================================
.include $ROOT/benches/ddta.inc

.param swing=0
VY1 y1 vcm dc {swing}
VY2 y2 vcm dc 0
VY3 y3 vcm dc 0
VIO o vcm 0

.control
let worst = 1
foreach peak -0.2 0.2
  alterparam swing = $peak
  reset
  op
  let m1 = @m.xdut.xin.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xin.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2 = @m.xdut.xin.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xin.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m3 = @m.xdut.xin.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xin.xm3.msky130_fd_pr__nfet_01v8[vdsat]
  echo "# y1 at $peak V: M1 $&m1 V, M2 $&m2 V, M3 $&m3 V"
  let worst = min(worst, min(m1, min(m2, m3)))
end
echo "pair_tail_margin_v = $&worst"
.endc
.end
