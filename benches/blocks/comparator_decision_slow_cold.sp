Comparator decision bench at slow_cold
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/comparator.spice
.options method=gear reltol=1e-4
.temp 0
.param vdd=1.08 vcm=0.6
.include comparator_decision.inc
