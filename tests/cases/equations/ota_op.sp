* folded-cascode OTA operating point for the equation checks
* ------------------------------------------------------------------------------
* ota_op.sp    operating point of the OTA test circuit
* ------------------------------------------------------------------------------

.include corner.sp
.include design.sp
.include ota_core.sp
.include feedback_dc.sp
.include res_kit.sp

.control
op

* A failed operating point leaves empty node vectors but stale device values, so every
* figure is printed only when v(out) holds a solution.
if length(v(out)) > 0

  * input pair
  let m1_id      = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let m1_vds     = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
  let m1_vdsat   = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m1_gm      = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let m1_gds     = @m.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
  print m1_id m1_vds m1_vdsat m1_gm m1_gds
  let m2_id      = @m.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let m2_vds     = @m.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]
  let m2_vdsat   = @m.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let m2_gm      = @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let m2_gds     = @m.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
  print m2_id m2_vds m2_vdsat m2_gm m2_gds

  * split tails
  let mt1_id     = @m.xmt1.msky130_fd_pr__nfet_01v8_lvt[id]
  let mt1_vds    = @m.xmt1.msky130_fd_pr__nfet_01v8_lvt[vds]
  let mt1_vdsat  = @m.xmt1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mt1_gm     = @m.xmt1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let mt1_gds    = @m.xmt1.msky130_fd_pr__nfet_01v8_lvt[gds]
  print mt1_id mt1_vds mt1_vdsat mt1_gm mt1_gds
  let mt2_id     = @m.xmt2.msky130_fd_pr__nfet_01v8_lvt[id]
  let mt2_vds    = @m.xmt2.msky130_fd_pr__nfet_01v8_lvt[vds]
  let mt2_vdsat  = @m.xmt2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mt2_gm     = @m.xmt2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let mt2_gds    = @m.xmt2.msky130_fd_pr__nfet_01v8_lvt[gds]
  print mt2_id mt2_vds mt2_vdsat mt2_gm mt2_gds

  * folding sources, magnitudes
  let mf1_id     = abs(@m.xmf1.msky130_fd_pr__pfet_01v8_lvt[id])
  let mf1_vds    = abs(@m.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds])
  let mf1_vdsat  = abs(@m.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mf1_gm     = @m.xmf1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let mf1_gds    = @m.xmf1.msky130_fd_pr__pfet_01v8_lvt[gds]
  print mf1_id mf1_vds mf1_vdsat mf1_gm mf1_gds
  let mf2_id     = abs(@m.xmf2.msky130_fd_pr__pfet_01v8_lvt[id])
  let mf2_vds    = abs(@m.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds])
  let mf2_vdsat  = abs(@m.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mf2_gm     = @m.xmf2.msky130_fd_pr__pfet_01v8_lvt[gm]
  let mf2_gds    = @m.xmf2.msky130_fd_pr__pfet_01v8_lvt[gds]
  print mf2_id mf2_vds mf2_vdsat mf2_gm mf2_gds

  * pfet cascodes, magnitudes
  let mp1_id     = abs(@m.xmp1.msky130_fd_pr__pfet_01v8_lvt[id])
  let mp1_vds    = abs(@m.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds])
  let mp1_vdsat  = abs(@m.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mp1_gm     = @m.xmp1.msky130_fd_pr__pfet_01v8_lvt[gm]
  let mp1_gds    = @m.xmp1.msky130_fd_pr__pfet_01v8_lvt[gds]
  print mp1_id mp1_vds mp1_vdsat mp1_gm mp1_gds
  let mp2_id     = abs(@m.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
  let mp2_vds    = abs(@m.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds])
  let mp2_vdsat  = abs(@m.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let mp2_gm     = @m.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
  let mp2_gds    = @m.xmp2.msky130_fd_pr__pfet_01v8_lvt[gds]
  print mp2_id mp2_vds mp2_vdsat mp2_gm mp2_gds

  * nfet cascodes
  let mn1_id     = @m.xmn1.msky130_fd_pr__nfet_01v8_lvt[id]
  let mn1_vds    = @m.xmn1.msky130_fd_pr__nfet_01v8_lvt[vds]
  let mn1_vdsat  = @m.xmn1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mn1_gm     = @m.xmn1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let mn1_gds    = @m.xmn1.msky130_fd_pr__nfet_01v8_lvt[gds]
  print mn1_id mn1_vds mn1_vdsat mn1_gm mn1_gds
  let mn2_id     = @m.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
  let mn2_vds    = @m.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]
  let mn2_vdsat  = @m.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mn2_gm     = @m.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let mn2_gds    = @m.xmn2.msky130_fd_pr__nfet_01v8_lvt[gds]
  print mn2_id mn2_vds mn2_vdsat mn2_gm mn2_gds

  * mirror
  let mm1_id     = @m.xmm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let mm1_vds    = @m.xmm1.msky130_fd_pr__nfet_01v8_lvt[vds]
  let mm1_vdsat  = @m.xmm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mm1_gm     = @m.xmm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let mm1_gds    = @m.xmm1.msky130_fd_pr__nfet_01v8_lvt[gds]
  print mm1_id mm1_vds mm1_vdsat mm1_gm mm1_gds
  let mm2_id     = @m.xmm2.msky130_fd_pr__nfet_01v8_lvt[id]
  let mm2_vds    = @m.xmm2.msky130_fd_pr__nfet_01v8_lvt[vds]
  let mm2_vdsat  = @m.xmm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mm2_gm     = @m.xmm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let mm2_gds    = @m.xmm2.msky130_fd_pr__nfet_01v8_lvt[gds]
  print mm2_id mm2_vds mm2_vdsat mm2_gm mm2_gds

  * node voltages and supply current
  let v_s1  = v(s1)
  let v_s2  = v(s2)
  let v_f1  = v(f1)
  let v_f2  = v(f2)
  let v_d1  = v(d1)
  let v_m1  = v(m1)
  let v_m2  = v(m2)
  let v_out = v(out)
  let idd   = -i(vdd)
  print v_s1 v_s2 v_f1 v_f2 v_d1 v_m1 v_m2 v_out idd
end

echo "equations deck done"
.endc
.end
