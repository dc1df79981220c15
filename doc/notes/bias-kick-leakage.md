# Bias: kick device leaked into nref at ff_hot

The pfet that pulls nref to VDDA during the kick was first drawn at L = 0.15. Off, it still leaked 0.16 uA into nref at ff_hot, which raised the tail 1.5 %. We drew it at 4/0.5 instead. The kick is as fast as before and the leakage no longer shows in the tail current.
