Retiming offset, NAND3 LO path
==============================

The third LO path drops the replica. Each retiming gate is a NAND3 of the clock and the two latch rails that bound its window, and the latches take their clock about half a latch delay ahead of the NAND3 clock. On the first sizes d, the smaller of setup and hold, was 27.4 ps at tt and 19.2 ps at fast_cold at 4 GHz. Setup and hold add up to T/2, so holding the smaller between 40 and 85 ps needs a latch delay spread of 2.13 against the PDK's 2.36 (design review C6). The setup and hold rows judge what the pulse needs, and the d rows stay printed and unmet.
