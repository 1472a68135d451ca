# RF testbench failed at 902 MHz

The rf testbench failed at 902 MHz with "window ... is outside the run", while 915 and 928 MHz passed. The transient's stop time was written to the deck with six significant digits. At 915 MHz the rounding lengthened the run, and at 902 MHz it cut 0.2 ps off the last averaging window.

The deck now writes its stop time with twelve digits, and a window end within a billionth of the run's length of the run's last point is taken as that point. The carrier is a parameter of the match include (`carrier_hz`) and of the testbench (`--carrier`), so the band edges run without editing the match.
