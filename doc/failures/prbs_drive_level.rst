PRBS bench driving twice the specified input
============================================

The first PRBS deck set ``vdiff=0.2`` and drove each pin to ``vcm ± vdiff/2``, so INP - INN swung ±200 mV instead of ±100 mV. At slow_hot the first stage then crossed zero 0.36 to 0.51 ns after the input, faster than it would at the specified level, and every figure of the deck was optimistic. ``vdiff`` is now the peak differential (0.1 V), as in the clock and offset decks, and the summing-node level bench uses the same definition.
