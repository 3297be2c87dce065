* rows_large: a bias-like cell with the largest devices the placer meets
* Written by hand as the placer's test case
.SUBCKT rows_large vcc gnd in_p in_n out_p out_n bias ref enable
* No parameters

xtail tail_n bias gnd gnd  sg13_lv_nmos w=300u l=0.5u ng=30 m=1

xbias bias bias gnd gnd  sg13_lv_nmos w=10u l=0.5u ng=2 m=1

xload_p out_p bias gnd gnd  sg13_lv_nmos w=8u l=0.5u ng=2 m=1

xload_n out_n bias gnd gnd  sg13_lv_nmos w=8u l=0.5u ng=2 m=1

xenable mirror enable gnd gnd  sg13_hv_nmos w=4u l=0.45u ng=1 m=1

xcascode mirror mirror vcc vcc  sg13_hv_pmos w=40u l=2u ng=4 m=1

xsource tail_p mirror vcc vcc  sg13_lv_pmos w=240u l=0.2u ng=24 m=1

xfeed collector mirror vcc vcc  sg13_lv_pmos w=4u l=0.5u ng=1 m=1

xpair_p out_n in_p tail_p tail_p  sg13_lv_pmos w=20u l=0.5u ng=4 m=1

xpair_n out_p in_n tail_p tail_p  sg13_lv_pmos w=20u l=0.5u ng=4 m=1

xref_a collector collector emitter_a gnd  npn13G2 Nx=1 Ny=1 m=1

xref_b vcc collector emitter_b gnd  npn13G2 Nx=1 Ny=1 m=1

xref_c tail_n ref emitter_c gnd  npn13G2 Nx=8 Ny=1 m=1

xdegen_a emitter_a gnd gnd  rppd w=0.5u l=40u m=1

xdegen_b emitter_b emitter_c gnd  rppd w=2u l=5u m=1

xdecouple ref gnd  cap_cmim w=30u l=30u m=1

.ENDS
