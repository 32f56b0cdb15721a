Retiming offset, first LO path
==============================

The first LO path took its retiming clock from a replica of the latch delay and loaded each latch rail with a 1 kohm rppd. The window-to-clock offset d was centred at tt and fast_cold, but at slow_cold and slow_hot the window opened 145 to 165 ps after the clock edge, so no pulse reached the switches at 4 GHz there (channel testbench, schematic, first cut). Design review finding C1 records the cause: a difference of two gate-delay paths follows the PDK's FO4 spread of 44 to 104 ps.
