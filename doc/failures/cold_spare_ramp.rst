Cold-spare reading taken during the charging tail
=================================================

The first cold-spare deck ramped both pins from 0 to 3.3 V in 1 ns and averaged the pin current from 40 to 50 ns. It read 0.69 uA at 125 C, close to the 1 uA limit, although the inputs touch gates only. The current fell as 1/t (0.068 uA averaged at 0.4 to 0.5 us, 0.0079 uA at 4 to 5 us), which is the displacement current of internal nodes that float with the supply at 0 V and settle through junction leakage alone. It was not a DC path.

The deck now holds both pins at 3.3 V from the operating point on, so the short transient reads the settled leakage (about 5e-11 uA at slow_hot). The planted fault that puts the INP pin on a p+ diffusion reads 14.9 mA in the same deck, so a real DC path still stands out by many decades.
