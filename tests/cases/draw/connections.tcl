# ------------------------------------------------------------------------------
# connections.tcl    nets of the drawn cells' instances
# ------------------------------------------------------------------------------

# A transistor lists its type and its drain, gate, source and bulk; a cell instance lists its
# cell and the nets on its pins in the symbol's order; a capacitor (cap, cap_mim_m3_1) lists its top and
# bottom plates.
set connections {
    readout_boost_p {
        M1    {nfet f1  inp       s   vss}
        M2    {nfet f2  inn       s   vss}
        MT1   {nfet s   bias_tail vss vss}
        MT2   {nfet s   bias_tail vss vss}
        MF1   {pfet f1  bias_fold vdd vdd}
        MF2   {pfet f2  bias_fold vdd vdd}
        MC1   {pfet d1  bias_cas  f1  vdd}
        MC2   {pfet out bias_cas  f2  vdd}
        MM1   {nfet d1  d1        vss vss}
        MM2   {nfet out d1        vss vss}
    }
    readout_boost_n {
        M1    {pfet f1  inp       s   s}
        M2    {pfet f2  inn       s   s}
        MT1   {pfet s   bias_tail vdd vdd}
        MT2   {pfet s   bias_tail vdd vdd}
        MF1   {nfet f1  bias_fold vss vss}
        MF2   {nfet f2  bias_fold vss vss}
        MC1   {nfet d1  bias_cas  f1  vss}
        MC2   {nfet out bias_cas  f2  vss}
        MM1   {pfet d1  d1        vdd vdd}
        MM2   {pfet out d1        vdd vdd}
    }
    readout_ota {
        xpair {readout_pair    inp inn f1 f2 s1 s2 vss}
        xbp   {readout_boost_p f1 f2 gp bp_tail bp_fold bp_cas vdd vss}
        xbn   {readout_boost_n m1 m2 gn bn_tail bn_fold bn_cas vdd vss}
        MT1   {nfet s1  bias_tail vss vss}
        MT2   {nfet s2  bias_tail vss vss}
        MF1   {pfet f1  bias_fold vdd vdd}
        MF2   {pfet f2  bias_fold vdd vdd}
        MPC1  {pfet d1  bias_pcas f1  vdd}
        MPC2  {pfet out gp        f2  vdd}
        MNC1  {nfet d1  bias_ncas m1  vss}
        MNC2  {nfet out gn        m2  vss}
        MM1   {nfet m1  d1        vss vss}
        MM2   {nfet m2  d1        vss vss}
        CCO   {cap  out vss}
        CCP   {cap  gp  vdd}
        CCN   {cap  gn  vss}
    }
}
