* folded-cascode OTA offset for the equation checks
* ------------------------------------------------------------------------------
* ota_mc.sp    output offset of the OTA in unity feedback
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp
.include ota_core.sp
.include feedback_dc.sp
.include res_kit.sp

.control
op

* A failed operating point leaves empty node vectors, so the figures wait for v(out).
if length(v(out)) > 0
  let vos  = v(out) - v(inp)
  let v_f1 = v(f1)
  let v_f2 = v(f2)
  let v_m1 = v(m1)
  let v_m2 = v(m2)
  print vos v_f1 v_f2 v_m1 v_m2
end

echo "equations deck done"
.endc
.end
