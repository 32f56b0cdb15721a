Receive-mode offset, switch fingers kept apart
==============================================

The receive-mode shift was traced to the eight switches of mixer_core. Sample 26 at tt was run by hand from the offset testbench's own deck with the mismatch draws kept in one block at a time. The other blocks used copies of the PDK's device subcircuits, made at run time outside the repository, which take the same random draws and multiply them by zero, so every block keeps exactly the draws it has in the full run. The mixer core is the merged extraction of the drawn layout, every other block its schematic.

.. list-table::
   :header-rows: 1

   * - Mismatch in
     - offset_parked_mv
     - offset_after_mv
     - Shift of I / Q (mV)
   * - every block
     - 2.20
     - 18.49
     - -1.03 / -16.28
   * - mixer_core
     - 1.78
     - 17.60
     - -1.99 / -15.82
   * - the eight switches
     - 1.78
     - 16.99
     - -3.65 / -15.21
   * - NAND3 gates and drivers
     - 1.78
     - 2.93
     - +1.36 / -1.15
   * - switches, gate length only
     - 1.78
     - 16.60
     - -2.89 / -14.82
   * - switches, threshold only
     - 1.78
     - 1.89
     - -0.11 / +0.32

The PDK draws one gate-length error per device instance, with a sigma of 2 nm that does not scale with area. The merged extraction gives each 250 um switch one device and so one draw, a length error of about 1.5% for all 50 gates together. For sample 26 the shift of bb[k] follows 0.055 mV/nm times the length of switch k+1 minus that of switch k-1, with a correlation of 0.94. That pattern fits a transfer of channel charge through rf: a longer switch takes more electrons from the baseband node of the path before it as it turns on and gives them to the path after it as it turns off. The runs cannot separate charge from on-resistance, because both follow the length. The parked search cannot see the shift, because the switches do not toggle while parked.

The pulse overlap does not carry this charge. A wider NAND3 clock pull-up cut the overlap of g0 and g1 at 0.52 V from 39 ps to 24 ps (14 um) and 1 ps (30 um) with the same draws, read from the saved gates of these runs, and the Q shift went from -15.2 mV to -23.9 mV and -14.5 mV.

Magic extracts each switch as 50 devices of 5 um, and the PDK gives each of them its own draw. The attempt kept the fingers on rf apart in the merged extraction (an ``--apart rf`` option of ``merge_fingers.py``, not kept) and still merged every other device. The switch gate length then varies by about 0.28 nm instead of 2 nm, while the threshold spread stays the same because it scales with area. The merged NAND3 gates and drivers keep one draw each.

The new netlist draws different values for every sample, so the samples cannot be compared one by one. Samples 1 to 13 ran under ``signoff sim signoff/channel.toml offset --corner tt --samples 30 -j 1``, which was stopped after sample 13 for lack of time, and samples 25 to 30 ran by hand from the same deck with only the seed changed. Those 19 samples (extracted core, every other block its schematic) gave 2.05 to 21.14 mV, with 4 above 10 mV (samples 10, 12, 13 and 27 at 12.55, 10.33, 21.14 and 10.89 mV), against 1.54 to 18.49 mV with 10 of 30 above 10 mV before. The parked residual stayed between 0.69 and 4.28 mV. The row is still missed.

Sample 13 of the new netlist was split the same way. The switches alone moved Q by -0.31 mV, and the NAND3 gates and drivers alone by -10.13 mV (offset_after_mv 11.91), so the merged driver devices, which also carry one gate-length draw each at the minimum length, are the next source. Within them, the NAND3 gates and the two inverters after them moved Q by -9.65 mV and the last driver stage by -2.77 mV. A gate-length error in those stages presumably moves the edges of one switch and so the charge it moves through rf, which these runs did not check. Keeping their fingers apart as well would make the core about five times as many devices, and it was not tried.

The channel testbench at tt (``signoff sim``, 39.3 minutes of one core against about 30 before) met every row: S11 -10.13 dB, gain 32.15 dB, 20 MHz ratio -2.82 dB, sideband rejection 38.97 dB, 37.96 mW and a blocker drop of 0.21 dB. S11 lost 0.58 dB against the clean-clone run at 102e154 (-10.71 dB). The separate fingers most likely carry the higher switch resistance that the mixer_core testbench read from Magic's own netlist (3.03 against 2.87 ohm), but that testbench was not rerun, and neither were channel_lsb and the other corners. An offset sample takes about 5.4 minutes of one core instead of 3.6.

Result
------

The attempt was not kept. The row is still missed on the 19 samples, with a worse worst sample (21.14 mV), S11 at tt keeps only 0.13 dB of margin on the separate fingers, and the offset and channel testbenches take about 1.5 times as long, which CI's budget cannot carry. The build keeps the merged extraction, whose single gate-length draw for each switch makes the switch part of the shift larger than the drawn fingers would. The merged NAND3 gates and drivers are the next source to take apart.
