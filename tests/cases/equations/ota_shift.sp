* folded-cascode OTA offset sensitivities for the equation checks
* ------------------------------------------------------------------------------
* ota_shift.sp    output shift of a 1 mV gate step in each group
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp
.include ota_core.sp
.include feedback_dc.sp
.include res_kit.sp

.control
* In unity feedback at DC the output moves by the input-referred shift of each step.
op
let base = v(out)

* A failed operating point leaves no v(out), so each figure waits for one.
foreach group pair tail fold mirror pcas ncas bp bn
  alter vsh_$group dc=1e-3
  op
  if length(v(out)) > 0
    let shift_$group = (v(out) - op1.base) / 1e-3
    print shift_$group
  end
  alter vsh_$group dc=0
end

echo "equations deck done"
.endc
.end
