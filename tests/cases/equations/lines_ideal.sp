* ideal tail and fold bias lines for the equation checks
* ------------------------------------------------------------------------------
* lines_ideal.sp    tail and fold lines straight from ideal sources
* ------------------------------------------------------------------------------

Vbt    vbt   0     {vb_tail}
Vbf    vbf   0     {vb_fold}
