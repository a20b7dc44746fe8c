* loops closed
vzero1p g1p sum1p 0
vzero1n g1n sum1n 0
vzero1cm cmfbgate1 cmfb1 0
vzero2p g2p sum2p 0
vzero2n g2n sum2n 0
vzero2cm cmfbgate2 cmfb2 0

* names for the shared operating point check
vname_outp probe_outp i1p 0
vname_outn probe_outn i1n 0
vname_sump probe_sump sum1p 0
vname_sumn probe_sumn sum1n 0
