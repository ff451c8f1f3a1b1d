* latch offset: +20 mV on the p side, searched over twice the range with one more halving
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include spice/latch.spice
.option reltol=1e-4 method=gear
.temp 27

.include bench/latch_offset.spice
.param known_p=20m
.param span=320m
.param halvings=11
.end
