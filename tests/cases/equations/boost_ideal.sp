* ideal boosters of the OTA core for the equation checks
* ------------------------------------------------------------------------------
* boost_ideal.sp    ideal boosters of gain boost_p and boost_n
* ------------------------------------------------------------------------------

* booster P sets gp2 = vb_pcas + boost_p * (v(f1) - v(f2)), so f2 is held to f1
Ebp    gp2   vbp   bpi   f2    {boost_p}

* booster N sets gn2 = vb_ncas - boost_n * (v(m2) - v(m1)), so m2 is held to m1
Ebn    gn2   vbn   bni   m2    {boost_n}

* input steps of each booster for the offset checks, 0 V unless a deck alters them
Vsh_bp bpi   f1    dc 0
Vsh_bn bni   m1    dc 0
