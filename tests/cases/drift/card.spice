* ------------------------------------------------------------------------------
* card.spice    resistor model file of the drift refusals
* ------------------------------------------------------------------------------
* hand-written case of tests/drift.test, which fills @NAME@, @CARD@, @TC1@, @TNOM@ and @LEFF@;
* the kit's numbers of res_xhigh_po where a case does not change them
.subckt  sky130_fd_pr__@NAME@ r0 r1 sub mult=1
+ w=1 l=1
.param  @LEFF@
+ weff = {w-0.056}
+ rhead = {188.2/(weff+1.41)}
+ rbody = {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/weff}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 @CARD@ r = {rbody*(1+1e-3*abs(v(t1,t2)))}
.model @CARD@ r tc1 = @TC1@ tc2 = 2.7e-6 @TNOM@
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__@NAME@
