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

Noted without a change
----------------------

The first review also recomputed the match, gamma, Rsh, the DFT window, the weight ratio, the reflection bound, the parked search time and the DAC range, and found them sound. It asked that the noise figure estimate state its sideband convention, because folding both sidebands into I alone reads about 3 dB worse. The model's estimate is for I + jQ, one sideband, and the datasheet and the ``model`` testbench say so.
