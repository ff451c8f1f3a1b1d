* latch offset: +20 mV in series with the n side reads -20 mV
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include spice/latch.spice
.option reltol=1e-4 method=gear
.temp 27

.include bench/latch_offset.spice
.param known_n=20m
.end
