# Bias: tail jumped when the boost ended

Two arrangements of the pilot disturbed VBP at the end of the boost. With the pilot sink's drain on VBP, the pilot switch opened at once but the sink kept pulling until its gate discharged, which dumped charge from VBP and left the tail 8 % high. With the sink switched at its drain instead, the drain fell to ground when the switch opened and coupled nref 75 mV down through the sink's gate-drain capacitance, which left the tail 18 % low.

The sink's drain now sits on the pilot's side of the single switch to VBP, and its gate is switched from nref with a small lvt device. The pilot and its sink leave VBP at the same instant, and nref sees only the small switch.
