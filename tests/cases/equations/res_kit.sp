* degeneration of the OTA core, kit resistors
* ------------------------------------------------------------------------------
* res_kit.sp    degeneration of the OTA core, kit res_xhigh_po
* ------------------------------------------------------------------------------

* R1 and R2, two segments in parallel each
XR1a   s1    sm    0     sky130_fd_pr__res_xhigh_po_5p73  L={res_l}
XR1b   s1    sm    0     sky130_fd_pr__res_xhigh_po_5p73  L={res_l}
XR2a   sm    s2    0     sky130_fd_pr__res_xhigh_po_5p73  L={res_l}
XR2b   sm    s2    0     sky130_fd_pr__res_xhigh_po_5p73  L={res_l}
