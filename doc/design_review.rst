Design review
=============

The plan was reviewed before any design work by reading the specification and the plan. Each finding was worked by hand with the kit's model files, and no simulation was run for it. The table keeps every finding with the fix that was taken and the bench or run that now covers it. A run marked pending has not been built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A PMOS input with its source at vdd and its gate near 0.3 V reaches only about 4.7 /V of gm/Id and leaves saturation above 0.77 V, so the LNA gain stays near 3 and the channel near 28 dB.
     - serious
     - Long-L NMOS common-source input in moderate inversion with its gate at bb, biased from the constant-gm reference.
     - ``lna`` bench at the four corners (a0, rin_ohm, bb_dc_v)
   * - R2
     - The switches put at least 1 pF on rf. Its susceptance acts like 24 pF more Cbb at +5 MHz and takes S11 from -15.6 to -10.1 dB.
     - serious
     - Cross feedback Rx from the follower of path k-2 into bb[k] cancels the susceptance at every offset.
     - ``channel`` s11_5mhz_db at every corner, ``stability`` with Rx in place
   * - R3
     - Q = 0.55 and f0 = 27 MHz from cmim and rppd alone spend 1.96 dB of the 2 dB window for the 20 MHz gain across the corners.
     - serious
     - Part of Cbb is PMOS inversion capacitance, the LNA pole is set by gate capacitance, and the source conductance includes the 50 ohm antenna. The hand table in the design notes shows at least 0.3 dB of margin.
     - ``channel`` gain_20mhz_rel_db at every corner, hand table
   * - R4
     - With 40 to 50 ps gate edges at slow_hot the gaps between pulses push the switch resistance to 11 ohm or more and the 200 MHz reflection under -4 dB.
     - serious
     - Switch resistance including gaps at most 7.5 ohm at slow_hot, gate edges at most 25 ps at tt, a conduction-integral rule.
     - ``channel`` reflection_200mhz_db at every corner, ``conduction`` bench (cond_ratio)
   * - R5
     - A 40 pF cmim Cbb a path breaks the kit's per-device and per-chip MIM rules.
     - serious
     - At most 85,000 um2 of MIM a channel in devices of at most 75 by 75 um, the rest as PMOS inversion capacitance.
     - DRC of the drawn mixer_core in ``signoff/mixer_core.toml``, and the MIM area that ``layout/mixer_core.py`` prints and checks (82,944 um2 in 16 devices of 72 by 72 um)
   * - R6
     - A search in park with only Rf on each node nulls an offset that returns about four times larger in receive mode.
     - serious
     - Park-gated 460 ohm star load on every bb node, and the offset row measured after the search in receive mode.
     - ``offset`` testbench, 30 samples at tt in CI (row offset, pending)
   * - R7
     - The divider's own delay spreads by more than the retiming window over the corners, which gives split pulses at 4 GHz.
     - serious
     - First a replica of the divider path, which could not track the corners (C1). Now NAND3 retiming on the latch rails, with latches that toggle at 4.4 GHz at slow_cold.
     - ``phase_gen_4g`` and ``phase_gen_3g`` at every corner (d, setup, hold, width, overlap), ``channel`` at slow_cold
   * - R8
     - The obvious pairing of the recombiner puts the wanted tone in the image.
     - moderate
     - The pair table of the recombiner, written into its netlist.
     - ``channel`` sideband_rejection_db (rows function_typical and function)
   * - R9
     - A search that keeps a bit while the comparator reads P above N ends up to one LSB away.
     - moderate
     - DAC levels at (k + 1/2) LSB.
     - ``trim`` bench, ``offset`` bench, ``logic`` testbench with codes at both ends, mid range and beyond the range (rows logic_bench, logic_reset)
   * - R10
     - With bb near 0.4 V the switch at slow_cold has almost no overdrive.
     - moderate
     - bb DC between 0.15 and 0.25 V at every corner.
     - ``lna`` bench (bb_dc_v)
   * - R11
     - Sixteen long transients and 30 offset samples take 40 to 70 minutes of CI.
     - moderate
     - The blocker is the second window of the channel transient, the receive part of an offset sample is 60 ns, weights are single wide devices.
     - core-minutes per testbench in the README, CI's printed wall and CPU time

Second review
-------------

A second reading of the plan and the specification, again without simulation, raised three more cases. Each is kept here with what the project now does about it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Every tone of the channel testbench sits above the LO. Rx shifts the passband to one side, so too much Rx improves S11 at +5 MHz while S11 at -5 MHz misses -10 dB, and no figure shows it.
     - serious
     - A second testbench drives tones at -5 and -20 MHz, and the project's own rows hold S11, gain and the 20 MHz gain below the LO to the same limits at every corner.
     - the transistor transient of the ``model`` testbench (rows s11_inband_lsb, gain_lsb, gain_20mhz_lsb), which replaced the channel_lsb testbench
   * - S2
     - The star load omits C_rf, which Rx cancels in receive mode only. About 13% of the LNA offset that the parked search nulls returns in receive mode, mostly on the other output, which leaves 7.5 to 12 mV at 3 sigma against 10 mV. A search at its own DAC levels also ends up to one LSB away, not half.
     - serious
     - The search residual is budgeted at one full LSB. If the receive-mode residual of the offset testbench misses, cal_logic corrects each code by a fixed signed fraction (about 1/8) of the other after the search, with the fraction set from the extracted C_rf and Rx.
     - ``offset`` testbench (offset_parked_mv against offset_after_mv) in CI; the cross-correction is built with its Icarus test and set to 0, because the receive-mode shifts are random from sample to sample (row offset, pending)
   * - S3
     - The channel rows could pass on the schematic core while the drawn core, with 4.5 ohm more in its rf trunk and contacts, reflects -4.2 dB at 200 MHz.
     - serious
     - Once mixer_core is drawn, its cell entry names the layout, so every testbench that includes it (channel, channel_lsb, offset and the model's runs) simulates the extracted core, and a missing extraction fails the run.
     - The mixer_core cell of ``signoff/channel.toml`` names the layout and its extraction with merged fingers (``make extract``), so channel, model (its block runs and its transient), offset, phase_gen and conduction simulate the extracted core

Review of the first transistor cut
----------------------------------

The first cut, working at tt and fast_cold, was read netlist by netlist with its testbenches, logs and design notes, and the changed plan was given with the specification to one more reader. Each case below is kept with the fix that the project took and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The kit's inverter FO4 runs from 44 ps at fast_cold to 104 ps at the slow corners, and the first cut's retiming offset, a difference of two gate-delay paths, followed it from about 30 to about 100 ps. At 4 GHz no pulse reached the switches at slow_cold and slow_hot.
     - serious
     - No replica and no window gate. Each retiming gate is a NAND3 of the clock and the two latch rails that bound its window, so the window only has to be open before the clock edge that starts the pulse.
     - ``phase_gen_4g`` and ``phase_gen_3g`` setup and hold at every corner (rows retime_setup_4g, retime_setup_3g, retime_hold_4g, retime_hold_3g), every ``channel`` row at the slow corners
   * - C2
     - With the window centred, the setup at 4 GHz at the slow corners is 42 ps against 40 ps, and wire on the latch rails comes straight out of it.
     - serious
     - The latches take their clock about half a latch delay ahead of the NAND3 clock. The ring sits beside the NAND3 gates at the core's centre and the pulses go out on lines of equal length.
     - ``phase_gen_4g`` and ``phase_gen_3g`` setup rows, smallest over the eight paths, at every corner, on the extracted rail loads
   * - C3
     - A ring of four flip-flops with one high bit can be left empty, full or divided by two after park and its release.
     - serious
     - The divider stays a ring of two flip-flops, whose four states are all legal. Park holds clk and clkb low, so every switch is off whatever the ring holds, and pulls q0 and q1 low, so the ring stands still in one state and leaves it after park falls.
     - ``offset`` testbench fails when two switch gates do not pulse 20 ns after park falls, ``phase_gen_3g`` parked run (row parked_gates), every channel-level testbench starts parked and runs after park falls
   * - C4
     - The channel's operating point ends in NaN at slow_cold, and a failed operating point can fall silently into a transient one with the bias off.
     - serious
     - Every channel-level testbench starts parked with the bias on, takes its operating point from a transient with the sources held, prints the bias node and the eight ring rails at the start of its transient, and fails when the bias is off or the ring is not in its parked state.
     - ``scripts/start_state.py`` in the ``channel`` and ``offset`` post scripts and in the ``model`` testbench's transient at every corner, slow_cold included, and the ``startup`` row lna_startup for the LNA path state that the first operating points hid
   * - C5
     - About 6 s of one core per simulated ns and an offset sample of about 55 core-minutes do not fit a CI run of 240 core-minutes.
     - serious
     - Fewer instances in the LO path and the trim, a parked ring that stands still (it had oscillated through every transient operating point), trap integration at ``reltol=1e-3`` in the channel-level testbenches after a comparison at tt against ``reltol=1e-4``, cal_clk near 100 MHz. The 10 ps maximum step stays for the DFTs.
     - CPU time printed by ``.ci/run`` against 240 core-minutes, core-minutes per testbench in the README, the tolerance comparisons in the design notes, the lower-sideband transient carried by the ``model`` testbench
   * - C6
     - Setup and hold add up to T/2, so the first rows for d (40 to 85 ps for the smaller of the two) need a latch delay that the kit's 2.36 times spread cannot hold.
     - moderate
     - Those rows stay printed and unmet on the out-of-reach route. The setup and hold rows judge what the pulse needs.
     - ``phase_gen_4g`` and ``phase_gen_3g`` rows retime_offset_4g, retime_offset_3g and their maxima, with three recorded attempts
   * - C7
     - Switch gate edges of 36.5 and 30.6 ps at tt against 25 ps, and an overlap of 4.4 ps between adjacent gates above threshold.
     - moderate
     - Driver taper and switch width traded for edge rate while the slow corners keep their reflection margin.
     - ``conduction`` rows gate_edge_rise, gate_edge_fall and conduction, ``phase_gen_4g`` row pulse_overlap_4g
   * - C8
     - A NAND3 loads each rail with two gate inputs and the next latch, about 31% more than a one-hot ring, which puts the latch delay near one FO4.
     - moderate
     - The latch delay is budgeted at one FO4 with the NAND3 load.
     - ``phase_gen_4g`` and ``phase_gen_3g`` setup rows

Review of the built channel
---------------------------

The whole channel was read again once it was built, with the drawn core, the model, the logic and its flow, its clean-clone CI run, the offset waveforms of the first samples and the model's noise terms at tt. Each case below has its failing case, the fix that the plan now carries, and the run that covers it. A case marked open is not covered yet, and its rows stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - Adjacent switch pulses overlap at every corner (+12.8 ps at slow_cold to +45.7 ps at slow_hot at 4 GHz). Two conducting switches share charge through rf, which loads rf with about 63 ohm at tt and holds the input resistance at 27 to 36 ohm, so S11 below the LO misses at fast_cold and the 20 MHz ratio at slow_cold.
     - serious
     - A designed gap of 0 to 15 ps at the switch threshold at every corner at 3 and 4 GHz, with the conduction held, then Rf and Rx centred again.
     - open: ``phase_gen_4g`` row pulse_overlap_4g (pending) and a 3 GHz row, every channel row with its margin
   * - D2
     - The offset run gives each merged 50-finger switch one length draw, about seven times the error of its drawn gates. The offset misses on 10 of 30 samples (18.49 mV at worst).
     - serious
     - The offset run gives every merged device whose length or width error moves the offset the statistics of its fingers.
     - ``offset`` row on 30 samples with every merged device carrying its fingers' statistics (``scripts/finger_stats.py``), 16.65 mV at worst with 5 samples above 10 mV (pending, design notes, "Offset with the mismatch of drawn fingers"), and ``make offset-views``, which read an rms of 7.66 mV on that view against 7.24 mV on the per-finger extraction at commit 14f2cbc
   * - D3
     - rf floats while parked, so after park falls the DC block and the banks recharge with a time constant near 20 ns, and the offset outputs still move by up to 0.43 mV a ns in the 30 to 40 ns window.
     - serious
     - Park holds rf at the baseband common mode through a park-gated device to the star node, and the offset is read in a window that a later window confirms within 0.5 mV.
     - ``offset`` testbench: rf held by ``xrfpark`` in park, the offset read 40 to 45 ns after park falls and confirmed 50 to 55 ns after it in a receive run at the searched codes, both printed for each sample, and the project's own row offset_settle (at most 0.5 mV over 30 samples), which misses (2.27 mV at worst in the clean-clone runs at 01e087e and 8172c1a, pending). At the testbench's tolerance the receive-mode offset carries up to about 1 mV of numerical error, more than the row's 0.5 mV (design notes, "Numerical error of the receive-mode offset")
   * - D4
     - CI took 268 and 283 core-minutes in two clean-clone runs, over the 240 that CI's 120 minutes hold on a 2-core machine.
     - serious
     - A hard budget of 240 core-minutes with about 215 planned, reached through a parked circuit that stands still, fewer evaluated instances, no maximum step where local error control suffices, and saved nodes cut to what a figure needs.
     - open: ``.ci/run`` prints its core-minutes against 240, and the README keeps the core-minutes of each testbench from the clean-clone run. The runs at 01e087e, 8172c1a and 7efcfa6 printed 245, 269 and 276 core-minutes (390 at 7151187) with the slow corners still without pulses, after ``core_views`` took the channel's step control and the channel-level transients left out the idle comparators. Looser Newton tolerances, a higher Newton limit and a settled park before the offset's receive mode were then measured and not taken (design notes, "Tolerances, Newton limit and a later park"). The run at 2ff1498 printed 146 core-minutes, with every testbench's time about half of that at 7efcfa6 on a different day's host, so the budget is met in that run but its margin is not settled (README, "Simulation time")
   * - D5
     - The noise figure estimate reads 8.65 dB at tt (7.3 to 9.8 dB over the corners) against the stretch of 5 dB, with the LNA's input noise as 4.75 of a noise factor of 7.33.
     - serious
     - About 10 mS of LNA input gm a path, quiet current sources and a recombiner with less noise at its input pairs, with the match and bandwidth centred again.
     - open: ``model`` noise_figure at every corner with its noise terms printed. The model testbench now prints the parts of its noise factor and fails unless they add up (at tt in the run at 2ff1498: LNA 5.00, overlap loss 0.47, recombiner and trim 0.29, switch 0.09, folding 0.06, 8.39 dB). The low-noise LNA is not built yet
   * - D6
     - The switch threshold falls by about 0.15 V from -40 to 85 C, so a fixed guard that removes the overlap at slow_hot leaves slow_cold under 0.8 of conduction.
     - serious
     - A guard that tracks temperature and the switch threshold, or edges fast enough that the drift fits, measured at each corner's own bb DC.
     - open: pulse_overlap rows and ``conduction`` at every corner
   * - D7
     - The merged core read a better match than its own per-finger extraction (S11 -10.71 against -10.13 dB at tt, switch resistance 2.87 against 3.03 ohm), while the kit's model gives one 50-finger device and 50 single fingers the same on-resistance.
     - serious
     - The kit divides the outer fringe capacitance of a device by its finger count, so one device of 50 fingers lost 49/50 of the fringe that 50 single fingers carry. ``scripts/merge_fingers.py`` now writes a merged device as one finger with m copies, which keeps the fringe and the sums of the junctions.
     - ``core_views`` testbench in ``signoff/mixer_core.toml`` (rows view_switch_resistance, at most 0.1 ohm, and view_rf_capacitance, at most 2%, at every corner), and the channel testbench at tt on both views (design notes, "Channel on both views"). The mended view shows that the retiming chain brings no whole pulse to every switch at 4 GHz at the slow corners, which the rows of D1 and D6 now carry
   * - D8
     - The bank's 200 by 10 um PMOS inversion capacitors were simulated without their channel loss. The kit's RF mode gives 0.78 mS at 20 MHz at tt, which moves the 20 MHz ratio by about -0.4 to -0.6 dB.
     - serious
     - Every MOS capacitor and every device of 1 um length or more whose gate or channel carries the signal is simulated with rfmode=1. The LNA input gate is to replace the inversion capacitor (D9).
     - ``lna_bank`` AC testbench of one path with its bank share at every corner, with and without RF mode (design notes, "RF mode"), every channel-level testbench with RF mode on, and the channel rows in the clean-clone run
   * - D9
     - Ten millisiemens of LNA input gm at gm/Id of 10 puts its gate, which is bb, at 0.33 to 0.45 V, outside the 0.15 to 0.25 V window.
     - serious
     - About 0.25 uA a square at L = 2 um, about 0.47 mA and 3.7 mm a path at slow_hot, with its gate replacing the inversion capacitor and A0 held near 7.
     - open: ``lna`` rows, blocker_drop and noise_figure at every corner
   * - D10
     - The offset run on one instance a finger adds about 2,170 instances, about 420 core-minutes for 30 samples.
     - serious
     - Merged devices that carry the statistics of their fingers through a copy of the kit's subcircuit made at run time, compared with the per-finger view outside CI.
     - The offset testbench's copy of the kit's model folder, made in each run folder, and ``make offset-views`` outside CI (the merged view took 61 core-minutes for 30 samples and the per-finger view 291)
   * - D11
     - The recovery from low-impedance mode needs about 400 ns of switching, 20 to 30 core-minutes a corner.
     - moderate
     - Reflection in low-impedance mode with the switches static at every corner, recovery at tt only.
     - open: low-impedance mode is not built
   * - D12
     - A lowz device in the drivers would slow the edge that ends each pulse and sets the gap.
     - moderate
     - lowz holds the rails and both clocks high in phase_gen and leaves the drawn chain alone.
     - open: low-impedance mode is not built
   * - D13
     - Raising Rf for a larger LNA gain buys little noise, because Rf carries about 4 of the LNA's 159 pA^2/Hz, and it costs blocker margin.
     - moderate
     - gm rises with the load lowered and A0 held near 7.
     - open: blocker_drop at every corner after the LNA change
   * - D14
     - The match holds over about 12 MHz of a 20 MHz channel. S11 reads -3.5 dB at +20 MHz at tt.
     - serious
     - Rf, Rx and the LNA pole chosen together on the model for S11 of at most -10 dB at +/-10 MHz with the 20 MHz ratio held.
     - open: tones at +/-10 MHz at -60 dBm in the channel and model transients (at -40 dBm they moved the gain by 0.09 dB and the sideband rejection by 6 dB), with the project's rows s11_10mhz and s11_10mhz_lsb, which miss at every corner with a value (-6.86 dB at tt and -7.03 at fast_cold above the LO, -9.20 and -8.70 dB below it, run at 2ff1498), and S11 at +/-20 MHz printed. A first hand calculation finds S11 at +/-10 MHz of at most -10 dB at every corner out of reach for one fixed setting of Rf, Rx and the pole (-8.3 dB at best with the 20 MHz ratio held) and within reach with a trim of Cbb (-11.1 dB), which is not built (design notes, "Match across the band, hand calculation")
   * - D15
     - Hot with typical or fast MOS, x falls to 0.42 V, the recombiner's tails leave saturation and the gain falls to 26.9 dB.
     - serious
     - Inputs three times wider, tails at quarter density, q5 held high in park.
     - ``extra/hot.toml`` gain rows

Noted without a change
----------------------

The first review also recomputed the match, gamma, Rsh, the DFT window, the weight ratio, the reflection bound, the parked search time and the DAC range, and found them sound. It asked that the noise figure estimate state its sideband convention, because folding both sidebands into I alone reads about 3 dB worse. The model's estimate is for I + jQ, one sideband, and the datasheet and the ``model`` testbench say so.
