* Gilbert-cell VGA bench: S21 of the filter and two VGAs in the one-path states
.param vdd=3.3

* Supply
Vsupply vcc 0 {vdd}

* Source: 100 ohm differential, 1 V EMF across both sides
Vsource_p source_p 0 dc 0 ac 0.5
Vsource_n source_n 0 dc 0 ac 0.5 180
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

* Upper bases under vcc: dump 0.75 V, cascode 0.25 V, a quad line 0.5 V when on and 1.1 V when off
Vdump vcc dump 0.75
Vcascode vcc cascode 0.25
Vquad_i_p vcc quad_i_p 0.5
Vquad_i_n vcc quad_i_n 1.1
Vquad_q_p vcc quad_q_p 1.1
Vquad_q_n vcc quad_q_n 1.1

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
* State 0: I path fully to the outputs, Q path dumped
ac lin 1 5.5g 5.5g
* Scale the full-steering S21 to the maximum-gain table's radius of 0.9
let s21_full_db = db(2 * (v(port_p) - v(port_n)))
let s21_db = s21_full_db + 20 * log10(0.9)
print s21_full_db
print s21_db

* State 4: Q path fully to the outputs, I path dumped; sign-off judges both printed values
alter Vquad_i_p dc = 1.1
alter Vquad_q_p dc = 0.5
ac lin 1 5.5g 5.5g
let s21_full_db = db(2 * (v(port_p) - v(port_n)))
let s21_db = s21_full_db + 20 * log10(0.9)
print s21_full_db
print s21_db
.endc
.end
