Transient stopped at a PWL breakpoint
=====================================

The first PRBS deck ran ``tran 20p ... 0 20p``, with the print step equal to the largest step. ngspice 45 then stopped at the first input edge after about 54 bits with "timestep too small" on the PWL source's branch, at every common mode and at both bit rates. The same deck with a 25 ps largest step (or none) runs through, so every transient bench uses ``tran 20p ... 0 25p``. 25 ps still puts ten points on each 250 ps input ramp.
