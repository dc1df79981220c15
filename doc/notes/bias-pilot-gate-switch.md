# Bias: pilot sink switch could not pass nref at ss_cold

The pilot sinks take their gate from nref through a switch that is open outside the boost. A regular nfet_01v8 switch with its gate at VDDA passes at most VDDA minus its threshold with body effect. At ss_cold that is below 0.8 V, while nref sits at 0.81 V. The pilot sinks ran short, and during the whole boost VBP sat 30 mV above its final value.

The switch is now an nfet_01v8_lvt, which passes nref at every corner. The pilot sink gate is pulled to VSSA when the boost ends.
