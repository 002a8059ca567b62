# ------------------------------------------------------------------------------
# paper.tcl    hand sizing of the read-out amplifier on paper
# ------------------------------------------------------------------------------
# Lengths and finger widths (w) in um, currents in A, voltages in V.
# The boosters are described from their input pair's rail (booster N from vdd); each one's cc is
# the cap_mim_m3_1 plate (W and L in um) of its compensation capacitor, on its output, and the
# main stage's cout is the plate of the compensation capacitor on out, beside the load cload.
# The integrator's full-scale charge (C) and swing_low set its capacitor. The bias group gives the
# resistor and current that the search assumes for the bias cell, and the cell's core: its loop
# devices and currents, its split (fingers of MP7's diode to MP6's one, so that the follower M7
# carries split times M6's current) and its feeder unit, which tcl/bias.tcl keeps.

set paper {
    swing_low   0.3
    swing_high  0.05

    main {
        vin 0.78  vfold 0.99  vmirror 0.22  cload 1e-12
        cout    {w 16 l 16}
        ipair 20e-6  ibranch 10.5e-6
        pair    {device nfet_01v8_lvt  l 1    w 10  nf 8}
        tail    {device nfet_01v8_lvt  l 2    w 10  nf 3}
        fold    {device pfet_01v8_lvt  l 2    w 10  nf 24}
        pcas    {device pfet_01v8_lvt  l 0.5  w 10  nf 6}
        ncas    {device nfet_01v8_lvt  l 0.5  w 10  nf 2}
        mirror  {device nfet_01v8_lvt  l 1    w 10  nf 3}
        res     {width 5p73 length 5 series 1 parallel 3}
        bias_noise 30e-9
    }

    boost_p {
        vfold 0.99  vmirror 0.2
        ipair 6.25e-6  ibranch 3.125e-6
        pair    {device nfet_01v8_lvt  l 0.5  w 10  nf 2}
        tail    {device nfet_01v8_lvt  l 2    w 10  nf 1}
        fold    {device pfet_01v8_lvt  l 2    w 10  nf 8}
        pcas    {device pfet_01v8_lvt  l 0.5  w 10  nf 2}
        mirror  {device nfet_01v8_lvt  l 0.5  w 10  nf 1}
        cc      {w 24 l 24}
    }

    boost_n {
        vfold 0.97  vmirror 0.2
        ipair 6.25e-6  ibranch 3.125e-6
        body source
        pair    {device pfet_01v8_lvt  l 0.5  w 10  nf 2}
        tail    {device pfet_01v8_lvt  l 2    w 10  nf 1}
        fold    {device nfet_01v8_lvt  l 2    w 10  nf 2}
        pcas    {device nfet_01v8_lvt  l 0.5  w 10  nf 1}
        mirror  {device pfet_01v8_lvt  l 0.5  w 10  nf 1}
        cc      {w 12 l 12}
    }

    bias {
        res     {width 0p35 length 20 series 10 parallel 1}
        current 15e-6
        core {
            ptat     {device nfet_01v8_lvt l 2 w 10 a3 1 a4 8}
            vgs      {device nfet_01v8_lvt l 2 w 10 a6 8}
            split    4
            pfet     {device pfet_01v8_lvt l 2 w 10}
            follower {device nfet_01v8_lvt l 1 w 10 nf 1}
            iptat    0.66e-6
            ivgs     0.7e-6
            vd4      0.6
            vd6      0.45
            unit     0.1e-6
            cc6      {w 32 l 32}
        }
    }

    integrator {
        charge  0.3e-12
    }
}
