# Specification with a broken line
name = "c_band"
centre_frequency = "5.5 GHz
