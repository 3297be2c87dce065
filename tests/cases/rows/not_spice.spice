* not_spice: a device kind that the row placer does not draw
* Written by hand as the placer's test case
.SUBCKT not_spice vcc gnd in out
* No parameters

xinput out in gnd gnd  sg13_lv_nmos w=2u l=0.13u ng=1 m=1

xprotect in gnd  dantenna w=0.78u l=0.78u m=1

.ENDS
