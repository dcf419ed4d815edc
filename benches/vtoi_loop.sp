* ============================================================================
* vtoi_loop.sp    V-to-I loop response of one DDTA, o into 40 pF
* ============================================================================
.include $ROOT/benches/ddta.inc

VY1 y1 vcm dc 0 ac 1
VY2 y2 vcm dc 0
VY3 y3 vcm dc 0
* o into 40 pF; the inductor only holds its DC at VCM
VIO o ol 0
CL  ol 0 40p
LDC ol vcm 1e6

.control
foreach code 0 31
  alterparam code = $code
  reset
  op
  ac dec 40 100k 1g
  write vtoi_code{$code}.raw all
end
.endc
.end
