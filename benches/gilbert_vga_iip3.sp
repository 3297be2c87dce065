* Gilbert-cell VGA two-tone bench: IIP3 of the filter and two VGAs in state 2 of the maximum-gain table
.param vdd=3.3

* Supply
Vsupply vcc 0 {vdd}

* Source: two tones at 5.45 and 5.55 GHz, each -20 dBm available from 100 ohm differential
Vtone1_p source_p tone_p sin(0 44.721m 5.45g)
Vtone2_p tone_p 0 sin(0 44.721m 5.55g)
Vtone1_n source_n tone_n sin(0 -44.721m 5.45g)
Vtone2_n tone_n 0 sin(0 -44.721m 5.55g)
Rsource_p source_p rfin_p 50
Rsource_n source_n rfin_n 50

* Filter with the lower-pair base bias 1.6 V under vcc
Vbias vcc vb 1.6
Xfilter rfin_p rfin_n vb i_p i_n q_p q_n 0 polyphase

* Tails: a temperature-flat 1 V across a kit rppd of 2627 ohm at tt, mirrored x7.8816 to 3 mA, so that
* the tails follow the rppd corner as the bias cell's will
Vreference reference 0 1
Xreference reference reference_sense 0 rppd w=2u l=20u
Vreference_sense reference_sense 0 0
Ftail_i_p tail_i_p 0 Vreference_sense 7.8816
Ftail_i_n tail_i_n 0 Vreference_sense 7.8816
Ftail_q_p tail_q_p 0 Vreference_sense 7.8816
Ftail_q_n tail_q_n 0 Vreference_sense 7.8816

* Upper bases under vcc: dump 0.75 V, cascode 0.25 V, negative quad lines off at 1.1 V
Vdump vcc dump 0.75
Vcascode vcc cascode 0.25
Vquad_i_n vcc quad_i_n 1.1
Vquad_q_n vcc quad_q_n 1.1

* Positive quad lines from a translinear replica at the quad's density: two diodes carry the
* DC share 0.6964 of a path half and the rest, which gives each path the signal share 0.6364
* of state 2 (vilma.sizing.vga, record key state2)
Vreplica vcc replica 0.75
Xreplica_on_0 replica replica replica_on 0 npn13G2 Nx=2
Xreplica_on_1 replica replica replica_on 0 npn13G2 Nx=2
Xreplica_off_0 replica replica replica_off 0 npn13G2 Nx=2
Xreplica_off_1 replica replica replica_off 0 npn13G2 Nx=2
Freplica_on replica_on 0 Vreference_sense 5.4886
Freplica_off replica_off 0 Vreference_sense 2.3930
Equad_i quad_i_p dump replica_off replica_on 1
Equad_q quad_q_p dump replica_off replica_on 1

* VGAs under test: I then Q, one shared load
Xi i_p i_n tail_i_p tail_i_n quad_i_p quad_i_n dump cascode out_p out_n 0 gilbert_vga
Xq q_p q_n tail_q_p tail_q_n quad_q_p quad_q_n dump cascode out_p out_n 0 gilbert_vga

* Load: 600 ohm per side, the bleed's drain admittance at tt (vilma.sizing.vga, record key load), and
* an ideal common-mode loop that holds the output common mode 0.6 V under vcc as the bias cell's loop
* will; it leaves differential offsets
Rload_p vcc out_p 600
Rload_n vcc out_n 600
Rbleed_p vcc out_p 819
Rbleed_n vcc out_n 819
Cbleed_p out_p 0 137f
Cbleed_n out_n 0 137f
Bloop_p vcc out_p I = 1 * (v(vcc) - 0.6 - (v(out_p) + v(out_n)) / 2)
Bloop_n vcc out_n I = 1 * (v(vcc) - 0.6 - (v(out_p) + v(out_n)) / 2)

* Output port: 100 ohm differential behind 5 pF, which settles within a nanosecond
Ccouple_p out_p port_p 5p
Ccouple_n out_n port_n 5p
Rport_p port_p 0 50
Rport_n port_n 0 50

.control
* Settle for 8 ns, then keep a 20 ns record on a uniform 2 ps step
tran 2p 28n 8n 2p
linearize v(port_p) v(port_n)
let output = v(port_p) - v(port_n)
wrdata two_tone.txt output
.endc
.end
