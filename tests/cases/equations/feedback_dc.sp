* unity feedback at DC only for the equation checks
* ------------------------------------------------------------------------------
* feedback_dc.sp    out tied to inn at DC, inn grounded at AC
* ------------------------------------------------------------------------------

* The feedback closes at DC only, so at every AC frequency the loop is open and inn is grounded.
Lfb    out   inn   1e9
Cfb    inn   0     1
