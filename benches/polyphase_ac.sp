* Polyphase filter bench: voltage loss and I/Q balance over 5 to 6 GHz
.param vdd=3.3

* Source: 100 ohm differential, 1 V EMF across both sides
Vsource_p source_p 0 dc 0 ac 0.5
Vsource_n source_n 0 dc 0 ac 0.5 180
Rsource_p source_p rfin_p 50
Rsource_n source_n rfin_n 50

* Base bias as the VGA would take it from vcc
Vbias vb 0 dc {vdd-1.6}

* Filter under test
Xdut rfin_p rfin_n vb i_p i_n q_p q_n 0 polyphase

* One VGA input per output node at tt (netlist/gilbert_vga_input.json), resistive part to the bias node
Rload_ip i_p vb 6.71k
Rload_in i_n vb 6.71k
Rload_qp q_p vb 6.71k
Rload_qn q_n vb 6.71k
Cload_ip i_p 0 63.3f
Cload_in i_n 0 63.3f
Cload_qp q_p 0 63.3f
Cload_qn q_n 0 63.3f

.control
ac lin 21 5g 6g
* Refer the loss to the 0.5 V that a matched load would see
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let loss_in_phase = vecmax(-db(in_phase / 0.5))
let loss_quadrature = vecmax(-db(quadrature / 0.5))
let loss_db = max(loss_in_phase, loss_quadrature)
let amplitude = db(quadrature / in_phase)
let iq_amplitude_db = vecmax(abs(amplitude))
let phase_error = ph(quadrature / in_phase) * 180 / pi - 90
* Wrap the error into a half turn
let phase_error = phase_error + 360 * (phase_error lt -180)
let iq_phase_deg = vecmax(abs(phase_error))
print loss_db
print iq_amplitude_db
print iq_phase_deg
.endc
.end
