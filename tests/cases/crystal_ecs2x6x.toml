# ECS-2X6X series tuning fork crystal, from the electrical characteristics table of its datasheet.
# Rm is the datasheet's maximum. The crystal runs at exactly 32768 Hz with its rated load.
frequency = 32768.0   # Hz
rm = 35.0e3           # ohm
cm = 3.0e-15          # F
c0 = 1.35e-12         # F
cl = 6.0e-12          # F, rated load
cpin = 1.0e-12        # F, each pin to ground
