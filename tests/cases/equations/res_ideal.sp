* degeneration of the OTA core, ideal resistors
* ------------------------------------------------------------------------------
* res_ideal.sp    degeneration of the OTA core, ideal resistors
* ------------------------------------------------------------------------------

* R1 and R2, two segments in parallel each
R1a     s1    sm    {res_ideal}
R1b     s1    sm    {res_ideal}
R2a     sm    s2    {res_ideal}
R2b     sm    s2    {res_ideal}
