Comparator decision bench at fast_hot
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../cells/comparator.spice
.options method=gear reltol=1e-4
.temp 70
.param vdd=1.32 vcm=0.6
.include comparator_decision.inc
