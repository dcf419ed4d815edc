* ============================================================================
* r5_headroom.sp    Saturation margin of every DDTA device at the peaks
* ============================================================================
.include $ROOT/benches/ddta.inc

* code 0 carries the largest Rset current
.param code=0 swing=0 oswing=0
VY1 y1 vcm dc {swing}
VY2 y2 vcm dc 0
VY3 y3 vcm dc 0
* o held where the integrating node sits, which swings like z
VIO o vcm dc {oswing}

.control
set width=600
listing e
foreach peak -0.25 0.25
  foreach opeak -0.25 0.25
    alterparam swing = $peak
    alterparam oswing = $opeak
    reset
    op
    echo "# operating point: y1 $peak V, o $opeak V"
    print all
    show m : vds vgs vdsat id
    echo "# end of operating point"
  end
end
.endc
.end
