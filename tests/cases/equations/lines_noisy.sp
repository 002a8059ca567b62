* noisy tail and fold bias lines for the equation checks
* ------------------------------------------------------------------------------
* lines_noisy.sp    tail and fold lines behind resistors of r_line
* ------------------------------------------------------------------------------

* Each line's noise is the 4kT R of its resistor. The gates draw no DC current, and r_line is
* small enough that the gates' capacitance filters the line by under 1 % at 1 MHz.
Vbt    vbts  0     {vb_tail}
Rbt    vbts  vbt   {r_line}
Vbf    vbfs  0     {vb_fold}
Rbf    vbfs  vbf   {r_line}
