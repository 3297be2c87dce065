# Vilma

Vilma turns a phase-shifter specification into a sized, laid-out and verified active vector modulator on IHP SG13G2. The modulator is an RC-CR polyphase filter feeding two npn13G2 Gilbert-cell VGAs with CMOS bias and quadrant switching, giving 16 states at 22.5 degrees around 5.5 GHz. This release holds the first cell, the two-stage polyphase filter, from specification to sign-off.
