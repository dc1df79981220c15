# Bias: pilot landed the tail 11 % high

The pilot pfet was first sized as one finger of 18.4/1, scaled from a 4/1 device that carried the right current at the final VSG. With the boost held on, the tail settled 11 % high at tt. The current per micron of a 1 um long pfet depends on its width (a 1 um device carries 45 % more per micron than a 4 um one), so one wide finger carried less than the scaled value and the replica had to make up the difference.

We split the pilot into four fingers of 4.7 um and fitted the width with the boost held on. The tail then sits within 1 % of its final value at all three corners while the pilot alone sets VBP.
