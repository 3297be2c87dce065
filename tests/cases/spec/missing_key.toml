# C-band specification without iip3

# Design name
name = "c_band"

# Operating band
centre_frequency = "5.5 GHz"
band_low = "5.0 GHz"
band_high = "6.0 GHz"

# Phase states
states = 16

# Supply
supply = "3.3 V"
supply_low = "2.97 V"
supply_high = "3.63 V"
supply_current = "16 mA"

# Differential port impedance
port_impedance = "100 ohm"

# Temperature range
temperature_low = "-40 degC"
temperature_high = "85 degC"
