* rows_sample: one device of each kind for the row placer
* Written by hand as the placer's test case
.SUBCKT rows_sample vcc gnd in out bias line 
* No parameters

xinput mid in gnd gnd  sg13_hv_nmos w=10u l=1u ng=2 m=1 

xload mid mid vcc vcc  sg13_hv_pmos w=8u l=0.5u ng=2 m=1 

xmirror out mid vcc vcc  sg13_hv_pmos w=8u l=0.5u ng=2 m=1 

xbleed out bias vcc vcc  sg13_lv_pmos w=20u l=0.2u ng=2 m=1 

xdiode bias bias gnd gnd  sg13_lv_nmos w=2u l=0.13u ng=1 m=1 

xreplica line line emitter gnd  npn13G2 Nx=1 Ny=1 m=1 

xresistor emitter gnd gnd  rppd w=0.5u l=10u m=1 

xdecouple line gnd  cap_cmim w=10u l=10u m=1 

.ENDS

