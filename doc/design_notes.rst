Design notes
============

Hand calculation
----------------

The match, the 200 MHz reflection and the bandwidth were calculated by hand before any device was sized, with ``scripts/hand_calc.py`` (run ``make hand``). Each baseband node is modelled by its admittance for a tone at f_LO + f,

.. code-block:: text

   Ybb = (1 + A)/Rf + j 2 pi f Cbb + (1 - j A)/Rx,     A = A0 / (1 + j f/fp)

where the Rx term comes from the follower of path k-2, which leads path k by a quarter LO period. The bank maps Ybb to the rf pin as Zin = Rsw + (gamma/Ybb) || Rsh with gamma = 0.1187 and Rsh = N gamma/(1 - N gamma) (Rs + Rsw), and C_rf sits in parallel at the pin. The gain to I is (N/2) sinc(pi/N) A Grec times the share of the antenna voltage that reaches the switch side of Rsw, with an output pole at 150 MHz.

The corners scale rppd and cmim by 10% together (wcs up, bcs down). Gate-oxide capacitance moves the other way by 4%, and it sets both the inversion part of Cbb and the LNA pole, so the pole moves by the rppd load and the oxide together. The switch resistance including gaps is taken as 4.2 ohm at tt, 6.0 ohm at slow_cold, 7.5 ohm at slow_hot and 3.0 ohm at fast_cold.

A search over the inversion part of Cbb and the LNA pole gave the widest margin on the 20 MHz window with 15 pF of cmim, 25 pF of inversion capacitance and fp = 30 MHz (A0 = 7, Rf = 3.2 kohm, Rx = 9 kohm, C_rf = 1 pF, Grec = 1.6):

.. list-table::
   :header-rows: 1

   * - Corner
     - S11 at 5 MHz, worse side (dB)
     - Reflection at 200 MHz (dB)
     - Gain at 5 MHz (dB)
     - Gain at 20 MHz relative, upper (dB)
     - Gain at 20 MHz relative, lower (dB)
   * - tt
     - -14.8
     - -1.41
     - 31.9
     - -2.99
     - -3.05
   * - slow_cold
     - -13.2
     - -2.02
     - 32.1
     - -3.58
     - -3.50
   * - slow_hot
     - -13.0
     - -2.53
     - 32.0
     - -3.61
     - -3.56
   * - fast_cold
     - -15.3
     - -1.01
     - 31.5
     - -2.38
     - -2.63

The 20 MHz window keeps 0.38 dB of margin at fast_cold and 0.39 dB at slow_hot, which meets the 0.3 dB that the plan asks for. The plan's pole of 39 MHz left only 0.15 dB at fast_cold, so the LNA pole was moved to 30 MHz. With C_rf = 1.3 pF and Rx left at 9 kohm, the lower side gains 0.4 dB of S11 and the two sides of the 20 MHz figure split by 0.2 dB. Rx = 6.9 kohm restores the balance, so Rx follows the extracted C_rf.

First channel runs
------------------

The first complete channel runs at tt (``signoff sim signoff/channel.toml channel --corner tt`` and the same for ``channel_lsb``, schematic, Rx = 9 kohm) gave the figures below beside the hand table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Hand table, tt
     - Schematic, tt
   * - S11 at +5 MHz (dB)
     - -14.8
     - -9.84
   * - S11 at -5 MHz (dB)
     - -14.8
     - -18.55
   * - Reflection at +200 MHz (dB)
     - -1.41
     - -1.23
   * - Gain at +5 MHz (dB)
     - 31.9
     - 33.69
   * - Gain at 20 MHz relative, upper / lower (dB)
     - -2.99 / -3.05
     - -3.49 / -3.06
   * - Sideband rejection (dB)
     -
     - 63.5
   * - Blocker drop (dB)
     -
     - 0.34
   * - Power (mW)
     - 61 (budget)
     - 36.6

The split between the two sides shows that Rx under-cancels C_rf. The drawn switches put about 1.7 pF on rf instead of the 1 pF in the hand table, which the hand model matches with S11 of -10.0 dB above and -22 dB below the LO. The gain is 1.8 dB above the table because the recombiner is driven from x, ahead of the follower's loss. Rx was therefore lowered to 6.2 kohm, which the hand model puts at -12.4 dB above and -16.5 dB below the LO at tt (first recorded attempt on s11_inband). The clean-clone ``signoff run`` then gave -11.35 dB above and -16.41 dB below the LO at tt, and -12.24 and -12.48 dB at fast_cold, so the row is met wherever the channel switches.

Design failures
---------------

Each entry gives what failed, its cause and the fix.

LNA and bias
~~~~~~~~~~~~

- A0 followed the supply. With an rppd load from x to vdd and the input current set by the loop, A0 ran from 5.2 to 11.3 over the corners, because the gain tracks (vdd - x) times gm/Id. The input device now runs on a current mirrored from the constant-gm bias, and the 4.5 kohm load returns to a node one PMOS Vsg above bb, so the load carries almost no DC current and the gain is a ratio of the load to the bias resistor.
- bb DC left its window at slow_cold. The long-L threshold is about 0.28 V at slow_cold against 0.19 V elsewhere, so denser input devices put bb at 0.26 to 0.32 V. The input runs at 0.25 uA a square (700u/2u) with the bias current falling when cold, which gives bb from 0.160 to 0.241 V. Only about 10 mV of room is left at either end, so a denser, quieter input cannot hold the window.
- The start-up device never switched off. With the core in weak inversion it kept injecting 7 to 20 uA. The sense device now matches the core's density and the pull-up is under 1 uA.
- The bias current moved 5% with vdd through the output conductance of the K device in weak inversion. An NMOS cascode gated by vbn brings the spread to 0.6%.
- The per-path mirror ratio moved 7% with vdd through its drain voltage. A cascode gated from the quiet node fixes it.
- The input device's output resistance, about 15 kohm, took 25% of the load. A cascode on the input raises it above 300 kohm.
- The follower sink was in triode at fb = 0.16 V. It is now mirrored from a local low-density diode at 15 times the unit.
- About 15% of the input current flowed through the load resistor when the follower had L of 0.2 um or more, because its Vgs no longer matched the PMOS Vsg. The follower uses L = 0.13 um.

- Every LNA path had a second state with all of its currents off. The cascode of its mirror takes its gate from n, and n only rises once the path carries current, so after a supply ramp the path stayed off at tt, slow_cold and slow_hot (``startup`` testbench: 0.00003 to 0.00008 of the running current without a start-up device). The channel had only ever been started from a direct operating point, which found the running state at tt. A 2u/0.5u NMOS from vdd to n, gated by pg, now lifts n while pg sits near vdd and is cut off in the running state. The ``lna`` figures at the four corners did not change in their fifth digit, and the ``startup`` testbench now ramps one LNA path beside the bias (row lna_startup).

LO path
~~~~~~~

- Wide single-finger devices halved the swing at 4 GHz through gate resistance. Logic devices use fingers of 2.5 um and the switches fingers of 5 um.
- The two-rail clocked-inverter ring can settle with both rails of every latch equal and stay there. Cross-coupled keepers, a weak leak device and a nodeset of a legal ring state in every testbench start it.
- A cross-coupled pair on the weak LO buffer nodes froze the buffer. It was moved behind the strong clock drivers.
- A NOR2 park gate inside the LO buffer could not drive at 4 GHz. A park NMOS now pulls the AC-coupled input low instead, so every clock and window is held low.
- Window edges split by 15 ps depending on which PMOS of the stack switched. The rail that opens each window now drives the inner PMOS of every window gate.
- The retiming offset d grows at the slow corners, because the replica clock path is lighter loaded than the ring and does not track it. A 1 kohm rppd on each latch rail centres d at tt and fast_cold, but at slow_cold and slow_hot the window rises 145 to 165 ps after the clock edge, more than one slot, and no pulse reaches the switches at 4 GHz. This failure is open.

Second LO path
~~~~~~~~~~~~~~

The LO path was reworked to start by itself and to reach the slow corners. It starts without a nodeset, d is in its window at tt at 3 and 4 GHz, and phase_gen power fell by about 35%, but the slow corners still give no pulse at 4 GHz.

- At slow_cold the self-biased first buffer stage had almost no gain at 4 GHz and the cross-coupled pair on ck latched. The bias resistor now spans three stages, which also sets the duty cycle, and a lightly loaded stage follows the first one.
- Tapping the replica clocks inside that three-stage loop stops ck again at slow_cold with a 4 GHz input. This failure is open and is the main reason the slow corners fail.
- The fanout-4 delay is 70 ps at tt, 105 ps at the slow corners and 48 ps at fast_cold, so a latch with PMOS stacks takes 70 to 85 ps at slow_cold and the ring skipped cycles. The window NOR gates on the latch outputs were replaced by a NAND and an inverter with park on one shared header, and the ring divides correctly at slow_cold at 4 GHz.
- A replica that toggles every 125 ps cannot reach the rails at the slow corners with the full latch load, so it carries only part of the load. d is then no longer a difference of tracking delays and drifts from about 30 ps at fast_cold to about 100 ps at the slow corners. This failure is open.
- In the retiming NAND a weak clock PMOS stretched the pulses and a weak window NMOS shrank them. The clock PMOS and both NMOS are 8 um and the window PMOS 0.5 um.
- With ck at mid-rail the operating point often failed or landed on a latch state with equal rails. One buffer stage is skewed by 10% so ck and ckb sit at defined levels, and latch a has asymmetric keepers.

Third LO path
~~~~~~~~~~~~~

The replica and the window gates are gone. The ring of two flip-flops drives eight rails through rail buffers, and each retiming gate in mixer_core is a NAND3 of its clock and the two rails that bound its window, followed by a three-stage taper to a 250 um switch. The figures below are the phase_gen and conduction testbenches on the merged extraction of the drawn core (``signoff sim``, phase_gen schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup / hold at 4 GHz (ps)
     - Setup / hold at 3 GHz (ps)
     - Overlap at 4 GHz (ps)
     - cond_ratio
     - Gate edges rise / fall (ps)
   * - tt
     - 74.9 / 52.7
     - 117.8 / 54.4
     - +34.9
     - 1.163
     - 20.0 / 21.1
   * - slow_cold
     - 45.0 / 93.3
     - 91.4 / 84.5
     - +12.8
     - 0.935
     - 26.7 / 29.4
   * - slow_hot
     - 42.1 / 82.1
     - 87.8 / 81.7
     - +45.6
     - 1.131
     - 28.5 / 36.4
   * - fast_cold
     - 91.0 / 36.9
     - 133.5 / 39.5
     - +23.8
     - 1.101
     - 14.3 / 15.1

- A NAND3 driving the 40 fF pulse line and the first inverter let its output fall in about 100 ps, so no pulse passed at 4 GHz. An inverter beside each NAND3 now drives the line, and the NAND3 drives only that inverter.
- With 12 um rail devices in the NAND3 the rail load roughly doubled and the ring skipped slots at tt (period 1.25 to 1.4 ns). Rail devices of 8 um, a 16 um clock device and latches of 6/20 um fixed it.
- Hold was 6 to 9 ps because the delay of the NAND clock stage came close to the latch delay of a falling rail. A 20/45 um clock stage and 6 um latch NMOS gave 27 ps at tt on the first sizes.
- The LO buffer's bias loop around three stages relaxed at about 270 MHz at slow_cold (3.7 ns period with the LO absent) and broke up the 4.4 GHz clock. The bias resistor now closes around the first stage only, which leaves tt and fast_cold within 0.5 ps.
- At slow_cold and slow_hot the C2MOS latches, driving the NAND3 inputs, the rail wire and up to 14 fF of coupling to the clock spines, could not toggle within one 125 ps slot, so the ring divided by 6 to 8. Rebalancing the latch or adding rail buffers alone did not help. Sharing each latch's clock devices between its two halves and buffering every rail did, and the ring divides correctly after about 5 ns.
- No switch pulse reached the switches at the slow corners, because the NAND3 stack and a 12.5/30 um first stage could not pass a 110 ps pulse (the a node reached 0.65 V). Rail devices of 16 um and a 20/47.5 um first stage fixed it, which widened the centre of the drawn core.
- Opposite skews in the two LO buffers gave ck and ckb high phases of 118 and 145 ps at slow_cold, and clk was then high for only 98 ps, too short for path 0. Both buffers are now skewed the same way.
- Setup at slow_hot was 33.7 ps, because the r0 rail had 13.9 fF of coupling to clkb. An empty spine slot beside each clock spine and rail buffers with a strong pull-up brought it to 45.5 ps. Larger symmetric rail buffers made it worse (29.5 ps).
- Started from all latch nodes low, the ring held a state with equal nodes at slow_cold. Start-up keepers of 2.4 um on latch 0/4, instead of 1.6 um, recover it from all-low and all-high starts at slow_cold. Recovery was run at slow_cold only.
- ``.ic`` lines on the MIM devices' inner nodes do not exist in the extracted netlist, and the warning voided every run. They were removed from the phase_gen and conduction testbenches.
- Adjacent switch gates overlap above threshold by 12.8 to 45.6 ps. With three driver stages, pulse survival at slow_cold and non-overlap at tt pull against each other. Three attempts were recorded: a 14 um NAND clock pull-up (overlap -13.4 ps at slow_cold, +20.2 ps at tt, conduction 0.684 at slow_cold), a 12 um pull-up (conduction 0.812 at slow_cold), and a five-stage taper in a one-path hand deck (widths of 105 to 107 ps at the slow corners and 134 ps at tt for 6.4 mW more, which the drawn slice has no room for). The row stays pending with its best figure.
- phase_gen takes 12.47 mW at tt against the plan's 9 mW, mostly in the shared clock devices and rail buffers. The drivers take 14.59 mW against 17 mW.

Offset trim
~~~~~~~~~~~

- DAC weights built from plain wide devices suffered the narrow-width effect, which made the LSB 5.2 mV instead of 3.5 mV and left a 25 mV step at the bit-4 carry. Every weight is now built from identical 0.5u/2u fingers.
- A mirror reference with a different finger geometry made the LSB fall 43% at slow_cold. The reference uses the same finger.
- A StrongARM wired straight to the output pins kicked them through its input capacitance when the tail turned on, and only one pin carries the DAC's summing node, so decisions failed at 1 to 2 mV. A static preamplifier now isolates the pins.
- A NAND set-reset latch after the StrongARM loaded its two outputs unequally depending on the held state, so the comparator repeated its previous decision with 15 mV at the preamplifier output. Both outputs now drive identical inverters into a NOR latch.
- One preamplifier stage left the comparator at 1.0 mV sigma. A second stage brings it to 0.72 mV (20 comparators in the ``trim`` bench's mismatch run at tt).
- Levels at (k + 1/2) LSB do not give a half-LSB end point. Every level and so every comparison sits on the same grid, so the search brackets the offset within one LSB and the residual lies between -1 LSB and 0 plus the comparator offset. The budget is one LSB plus the comparator plus settling.
- The preamplifier adds about 0.27 pF to each output pin, which moves the output pole from about 150 MHz to about 117 MHz.
- Each code bit had a buffer and a driver inverter. The code input now drives the on switch directly and one inverter drives the dump side, which removes 28 devices from every channel-level testbench. ``trim`` read the same LSB at every corner afterwards (2.38 to 3.95 mV).

Channel testbench
~~~~~~~~~~~~~~~~~

- The direct operating point of the whole channel did not converge (gmin and source stepping failed) with the first LO path. A transient operating point converged but left the bias in its zero-current state, because the start-up device charges its sense node with under 1 uA and needs about a microsecond, so the channel ran with every current source off and a gain of -22 dB. The testbenches now give the bias core and the divider ring nodesets of their on state, and with the second LO path the direct operating point converges by dynamic gmin stepping with vbn at 0.454 V. Initial conditions with ``uic`` were tried, but vbn started at about 0.1 V instead of the 0.45 V given, and the cause was not found. The start-up itself is shown by the ``startup`` testbench with a 1 us supply ramp.
- At slow_cold the operating point of the whole channel still fails (gmin and source stepping, then the transient operating point), so every channel row has no value there. At tt the direct operating point now converges by source stepping.

Simulation time
~~~~~~~~~~~~~~~

- Loosening the tolerances did not shorten the channel run. The channel testbench at tt on the first LO path took 49 minutes of one core with ``reltol=1e-3`` and no maximum step (``signoff sim``, schematic), against 50 minutes with ``reltol=1e-4`` and a 10 ps maximum step in the clean-clone run. S11, reflection, gain, the 20 MHz ratio, power and the blocker drop moved by at most 0.02 dB (0.007 mW), and the sideband rejection moved from 63.3 to 66.9 dB, where the image is below 0.07% of the wanted tone. The testbenches therefore keep ``reltol=1e-4`` and the 10 ps maximum step.
- KLU does not help. The first 30 ns of the channel at tt spend 87% of their time loading the matrix (about 10.6 us per device and iteration) and 8% factoring it, and with KLU the operating point fails at tt. The step count, about 400 accepted and 170 rejected points a ns in the first 30 ns, is set by the 4 GHz edges. Fewer device instances are the lever, so the LO path was cut from 261 to 190 MOS.
- Magic extracts every finger of the drawn core as a device of its own, 2,304 devices against 128 in the schematic, and the core's testbench ran about 18 times slower on it. ``make extract`` therefore merges the parallel fingers of Magic's extraction back into one device each (``scripts/merge_fingers.py``), keeping every extracted capacitor, and the configurations name the merged netlist. On the mixer_core testbench at tt the switch resistance reads 2.87 ohm from the merged netlist and 3.03 ohm from Magic's own, and the run takes 27 s instead of 4 to 5 minutes.

- The channel transients no longer fit CI. In the clean-clone run of commit d57a266 the four channel_lsb runs (260 ns) had not finished after their 40-minute limit, with eight runs in parallel and about one minute of CPU for every minute of wall time, and the channel runs (490 ns) were stopped after about 40 minutes, because at that rate they could not finish within CI's 120 minutes. A second set at the four corners (``signoff sim``, 80-minute limit, eight runs in parallel) had not finished at any corner after 77 minutes of one core. The offset testbench measured the receive mode of the same LO path at about 16 s of one core a ns, with the steps held near 1.2 ps and 22 to 30% rejected, against 6 s a ns for the first cut. The 20 ps switch gate edges, the rail buffers and the extracted core's coupling capacitors all add timepoints. Halving the cost needs fewer edges or fewer devices in the 4 GHz path, and it is the first open item.

- With the ring stopped in park (see "Park stop"), the channel testbench at tt ran receive mode at about 13 s of one core a ns with ``reltol=1e-4`` (about 520 accepted points a ns, 8 ms an iteration) and the whole 490 ns in about 120 minutes (``signoff sim``, extracted core, 7,211 s of wall time with seven other runs beside it). The looser settings below were run by hand with ngspice on the deck that signoff generated, at tt, each on one core. The 10 ps maximum step stays, because the DFTs integrate the raw points and a 1.2 GHz tone needs it.

  .. list-table::
     :header-rows: 1

     * - Setting
       - Core-minutes
       - s11_5mhz_db
       - gain_5mhz_db
       - gain_20mhz_rel_db
       - blocker_drop_db
       - power_mw
       - sideband_rejection_db
     * - gear, reltol=1e-4
       - about 120
       - -10.105
       - 31.579
       - -2.146
       - 0.395
       - 36.70
       - 61.9
     * - trap, reltol=1e-3
       - 35.5
       - -10.094
       - 31.582
       - -2.140
       - 0.423
       - 36.76
       - 47.8
     * - gear, reltol=2e-3
       - 44.3
       - -10.180
       - 31.634
       - -2.218
       - 0.326
       - 36.88
       - 55.3
     * - gear, reltol=3e-3
       - 26.0
       - -10.205
       - 31.626
       - -2.173
       - 0.296
       - 36.97
       - 49.6
     * - gear, reltol=5e-3
       - 26.9
       - -10.285
       - 31.689
       - -2.197
       - 0.394
       - 36.97
       - 61.0

  Only ``method=trap reltol=1e-3`` keeps every dB figure within 0.1 dB of the reference (at most 0.03 dB). ``reltol=3e-3`` with gear moves S11 by 0.100 dB and the blocker drop by 0.099 dB, and ``reltol=5e-3`` moves S11 by 0.18 dB. The sideband rejection moves by up to 14 dB with every setting, but its image stays below 0.4% of the wanted tone against the 25 dB limit. The channel and channel_lsb testbenches therefore set ``method=trap reltol=1e-3`` in their decks, and every other testbench keeps the configuration's ``method=gear reltol=1e-4``. With that and the park stop both run in CI again. In the clean-clone run at commit 496e5d1 a channel run took 22 to 35 and a channel_lsb run 10 to 17 core-minutes.

Drawn core
~~~~~~~~~~

- Pulse lines drawn right to left or downward shrank at their ends instead of growing, which left 5 nm notches (M3.b, M4.b). The script sorts each segment's coordinates before it extends the ends.
- The middle pads of single-via stacks were 0.058 um2, under the 0.144 um2 minimum (M2.d to M4.d). Small stacks get 0.4 by 0.4 um patches on their inner metals.
- KLayout drops the text of ``sys.exit("...")`` and exits 0, so a run without the PDK wrote no GDS and still looked like a pass. Errors now go to stderr with exit status 1, and ``tests/test_layout.py`` covers the case.
- The 1.2 um Metal1 row rails alone are too thin for the driver current, so Metal5 bands run over them. Only capacitance is extracted, so the supply resistance is not simulated.
- The switch resistance of the mixer_core row rewards overlap. At fast_cold the gate pulses are about 132 ps wide and overlap by about 7 ps at mid-swing, which gives 0.91 ohm, so the row is read beside pulse_overlap_4g.
- The extracted wire loads were larger than the schematic's estimates on rf (361 fF against 200 fF), the clock spines (55 fF against 20 fF), the rails (20 to 27 fF against 10 fF) and the switch gate lines (69 to 72 fF against 25 fF), and smaller on the pulse lines (31 to 35 fF against 40 fF).
- The direct operating point of the channel with the NAND3 LO path still fails at slow_cold (gmin and source stepping, then ngspice's own transient operating point, about 4 minutes). Nodesets on the comparator latches did not help, and neither did holding park high. A transient operating point of 2 us in 1 ns steps with the sources held (``optran 0 0 0 1n 2u 0``) converges in about 1.5 minutes and gives vbn = 0.454 V and a legal ring. It first showed every LNA path at x = 0.14 V, which led to the start-up device above, and with that device every path sits at the ``lna`` testbench's values (bb = 0.241 V, x = 0.740 V). The channel testbenches now take their operating point this way at every corner and check it (``scripts/start_state.py``).

Offset testbench
~~~~~~~~~~~~~~~~

``benches/offset.sp`` starts parked, runs the search under cal_logic in d_cosim (Icarus, 100 ps bridge edges, cal_clk at 100 MHz) with the LO static, starts the 4 GHz LO as park falls and averages each output over 30 to 40 ns after park falls. It fails when the start state is wrong (``scripts/start_state.py``) or when switch gates g0 and g1 do not pulse 20 ns after park falls, and it runs its 30 samples in CI. Its runs read the kit's MOS mismatch from a copy in which merged devices carry the statistics of their drawn fingers ("Offset with the mismatch of drawn fingers").

- The divider ring ran freely in park. Park pulls both LO buffer inputs low, so ck and ckb both sit high (1.16 V at tt), every latch's clocked pull-down conducts and the four latches form a ring oscillator with a period of about 2.7 ns. The parked search then took about 6.5 s of one core a ns (152 accepted points a ns). Park now also pulls q0 and q1 low (see "Park stop" below), and the parked search runs at about 4 accepted points a ns.
- Icarus never reset. With rst_n held low from time zero, Icarus sees no falling edge, so the state stayed unknown and the outputs read 0. The testbenches (``offset.sp`` and ``trim.sp``) now start rst_n high and pulse it low, and the ``trim`` search now ends within about one LSB at every corner (0.72 to 2.40 mV).
- d_cosim drives every output low at time zero, so park read low at the operating point. ``benches/offset_logic.sv`` hands park out inverted, and the bridge inverts it back with an unknown level read as high.
- With XSPICE devices in the deck, ngspice cuts trtol to 1, which doubled the receive-mode points (about 910 a ns against 485 in the channel testbench). ``xtrtol=7`` restores it.
- The receive-mode residual is not the parked residual. The search leaves 1.0 to 4.4 mV parked, but receive mode moved the offset by up to 13 mV in four samples (Rf = 3.4 kohm). A run without mismatch moves by 0.1 mV, so the shift comes from mismatch. For one seed the shift at bb is at most 0.44 mV per path, in a Q-like pattern that the LNA multiplies by about -9 at x. A fixed fraction of the other code cannot follow these random shifts, so the cross-correction of cal_logic stays at 0. The source was found later in the switches' gate-length draws (see "Receive-mode offset source").
- Receive mode has not settled 30 ns after park falls. The offset swings for about 25 ns and then settles with a time constant of about 7 ns, and the window 40 ns later reads 1.47 mV higher (one seed at tt, xtrtol=7), against the 0.5 mV that the plan allows. Part of it is the 100 pF DC block of the testbench. rf floats while parked, so the block charges from the baseband nodes after park falls (rf reaches its DC of 0.171 V about 40 ns later in the channel testbench at tt).
- The sample cost 16 minutes of one core with the configuration's gear and ``reltol=1e-4``. With ``method=trap reltol=1e-3 xtrtol=7`` in the deck it costs about 4.5 (hand-loaded machine, ``signoff sim``), and the two seeds that were run both ways moved by at most 0.14 mV, as below (Rf = 3.4 kohm).

  .. list-table::
     :header-rows: 1

     * - Sample
       - Setting
       - offset_before_mv
       - offset_parked_mv
       - offset_after_mv
     * - 1
       - gear, reltol=1e-4
       - 3.99
       - 2.88
       - 15.21
     * - 1
       - trap, reltol=1e-3, xtrtol=7
       - 3.99
       - 2.88
       - 15.35
     * - 2
       - gear, reltol=1e-4
       - 19.89
       - 4.36
       - 3.84
     * - 2
       - trap, reltol=1e-3, xtrtol=7
       - 19.89
       - 4.36
       - 3.77

Park stop
~~~~~~~~~

- The same free-running ring made every channel testbench slow before its first step. With the LO sources held at their DC value the self-biased buffers also leave ck and ckb both high, so the ring oscillated through the whole 2 us transient operating point. A hand run of the channel at tt with the LO held static ran at about 50 accepted points a ns for 30 ns (64 s of one core), which puts the 2 us at about 70 core-minutes. That explains most of the channel testbenches' run time after the transient operating point was added.
- It also explains why the direct operating point failed. With every latch transparent the ring has no stable DC state, only its metastable point.
- Park now pulls q0 low (2 um NMOS, over twice the q0 keeper). The ring stops with latch 0/4 low on both sides and rails r0 and r4 high. With only that device the operating point put latch 1/5 on its metastable point (q1 = q5 = 0.58 V at tt), because neither of its inputs is high. A second device pulls q1 low, and the parked ring then holds rails 1,0,0,0,1,1,1,1 at the operating point.
- The channel testbenches now start parked. Park falls at 1 ns, and the first switch pulses follow about 3 ns later. The transient operating point of the parked channel takes about 40 s of one core at tt (hand run), and ``scripts/start_state.py`` checks the stopped state when a run starts parked and a legal Johnson state otherwise.
- The two devices load q0 and q1 with about 2 fF each. phase_gen_4g at tt and slow_cold (``signoff sim``, extracted core) read setup 74.9 and 44.8 ps and hold 52.8 and 93.7 ps after the change.

Match and bandwidth with overlapping pulses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first channel runs on the NAND3 LO path and the extracted core, with Rf at 3.4 kohm, met S11 above the LO only by 0.2 to 0.3 dB at tt and fast_cold and missed it below the LO there. The input impedance at +5 MHz was 27 ohm at tt and fast_cold, 30 ohm at slow_hot and 36 ohm at slow_cold, against the 50 ohm that the hand calculation gives. The shortfall follows the pulse overlap of each corner (+34.9, +23.8, +45.6 and +12.8 ps). While two adjacent switches conduct together, the two baseband capacitors share charge through rf, which acts as a shunt loss of about 63 ohm on rf at tt and 150 ohm at slow_cold. The same loss widens the bandwidth, so the 20 MHz ratio spread over 2.1 dB across the corners (hand calculation 1.2 dB), more than the 2 dB window of gain_20mhz. The overlap itself stays pending (pulse_overlap_4g), so Rf was raised to make up part of the lost resistance. Each setting below ran channel and channel_lsb at the four corners (``signoff sim``, extracted core). The Rf = 3.4 kohm runs used gear with ``reltol=5e-3``, the 5.1 kohm runs gear with ``reltol=3e-3`` and the 4.2 kohm runs trap with ``reltol=1e-3``, so their differences carry up to 0.2 dB of tolerance (see "Simulation time").

.. list-table::
   :header-rows: 1

   * - Rf (kohm)
     - Corner
     - S11 +5 / -5 MHz (dB)
     - Gain +5 / -5 MHz (dB)
     - 20 MHz ratio + / - (dB)
   * - 3.4
     - tt
     - -10.29 / -9.99
     - 31.69 / 31.02
     - -2.20 / -2.66
   * - 3.4
     - slow_cold
     - -11.28 / -17.59
     - 31.26 / 30.69
     - -3.84 / -3.36
   * - 3.4
     - slow_hot
     - -10.82 / -12.52
     - 30.18 / 29.68
     - -3.12 / -3.09
   * - 3.4
     - fast_cold
     - -10.22 / -9.31
     - 32.12 / 31.39
     - -1.71 / -2.39
   * - 5.1
     - tt
     - -11.40 / -11.44
     - 32.65 / 31.82
     - -3.07 / -3.33
   * - 5.1
     - slow_cold
     - -9.89 / -19.31
     - 31.76 / 30.96
     - -5.01 / -4.05
   * - 5.1
     - slow_hot
     - -10.93 / -14.24
     - 30.87 / 30.28
     - -3.89 / -3.71
   * - 5.1
     - fast_cold
     - -12.06 / -10.81
     - 33.21 / 32.32
     - -2.60 / -3.09
   * - 4.2
     - tt
     - -10.86 / -10.60
     - 32.15 / 31.36
     - -2.63 / -2.98
   * - 4.2
     - slow_cold
     - -10.82 / -18.63
     - 31.79 / 31.42
     - -4.39 / -4.42
   * - 4.2
     - slow_hot
     - -10.92 / -13.47
     - 30.56 / 30.03
     - -3.53 / -3.44
   * - 4.2
     - fast_cold
     - -10.83 / -10.05
     - 32.47 / 31.83
     - -1.87 / -2.75

- Raising Rf lifts the real part of the input impedance only a little (27 to 31 ohm at tt for 3.4 to 5.1 kohm), because the shunt loss stays, and it adds reactance through the lower baseband pole (-8 to -12 ohm at +5 MHz at tt, -19 to -27 ohm at slow_cold). At 5.1 kohm S11 missed at slow_cold for that reason.
- The 4.2 kohm runs in the table came before the trim lost its static code inverters. The clean-clone run afterwards read the same S11, gain, 20 MHz ratio and blocker drop within 0.15 dB at tt, slow_cold and slow_hot, but at fast_cold S11 moved from -10.83 to -11.26 dB above the LO and from -10.05 to -9.83 dB below it, the 20 MHz ratio from -1.87 to -2.25 dB and the blocker drop from 0.14 to 0.89 dB. Those devices sit on static nodes, so the change at fast_cold is taken as the numerical uncertainty of the trap setting there, which was compared with ``reltol=1e-4`` at tt only. A later gear run at fast_cold is in "Tolerance at fast_cold".
- No Rf holds the 20 MHz ratio at every corner while the overlap loss differs from corner to corner. Rf stays at 4.2 kohm (Rin 488 ohm at tt, 608 to 616 ohm at the slow corners, 423 ohm at fast_cold, ``lna`` testbench), which meets S11 and gain at every corner with at least 0.03 dB to spare and leaves the 20 MHz ratio missed at slow_cold (-4.39 and -4.42 dB) and fast_cold (-1.87 dB above the LO). Three settings are recorded above, and the row stays pending with its best figure until the overlap is removed.

Crossed corners
~~~~~~~~~~~~~~~

The block testbenches were run once, outside CI, at the crossings that the specification's ranges allow (``make crossed``, ``extra/crossed.toml``): slow MOS at 1.32 V and -40 C with slow passives (slow_cold_high), fast MOS at 1.08 V and 85 C with fast passives (fast_hot_low), slow MOS at 1.08 V and 85 C with fast passives (slow_mos_fast_rc), and fast MOS at 1.32 V and -40 C with slow passives (fast_mos_slow_rc). The mixer core is its merged extraction, every other block its schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
     - Result
   * - stability (deg)
     - at least 45
     - 93.8
     - 100.4
     - met
   * - startup, lna_startup
     - 0.95 to 1.05
     - 1.00
     - 1.00
     - met
   * - retime_setup_4g (ps)
     - at least 40
     - 42.6
     - 90.9
     - met
   * - retime_hold_4g (ps)
     - at least 10
     - 36.7
     - 83.0
     - met
   * - conduction
     - at least 0.8
     - 1.103
     - 1.184
     - met
   * - trim_lsb (mV)
     - at most 4
     - 2.51
     - 3.92
     - met
   * - lna_gain
     - 6 to 8
     - 5.87 (slow_mos_fast_rc)
     - 7.79
     - missed
   * - lna_bb_dc (V)
     - 0.15 to 0.25
     - 0.0995 (fast_hot_low)
     - 0.243
     - missed
   * - pulse_overlap_4g (ps)
     - at most 0
     - +23.9
     - +41.8 (slow_mos_fast_rc)
     - missed, as at the locked corners

- bb DC falls to 0.0995 V with fast MOS at 1.08 V and 85 C. bb DC is the long-L input's gate-source voltage at the mirrored current, which spans 0.0995 to 0.243 V over the crossings against a 100 mV window. The off switches then keep less margin against a blocker. It is not mended and stands in ``signoff/pending`` (crossed:spec:lna_bb_dc).
- After the park stop and the Rf change, phase_gen_4g, conduction, lna, stability and startup were run again at the four crossings (``signoff sim extra/crossed.toml``). Setup read 42.5 to 90.9 ps, hold 36.8 to 83.1 ps, overlap +23.9 to +41.9 ps, cond_ratio 1.103 to 1.184, phase margin 98.0 to 103.7 degrees, both start-up ratios 1.00, A0 5.94 to 7.88 and bb DC 0.0995 to 0.243 V, so the same two LNA rows miss.
- A0 falls to 5.87 (5.94 with Rf at 4.2 kohm) with slow MOS hot against fast passives. The gain is a ratio of rppd values only while the input's gm follows the constant-gm reference, and these crossings pull the two apart. The cause was not traced further. It is not mended and stands in ``signoff/pending`` (crossed:spec:lna_gain).

Calibration logic testbench
---------------------------

The logic testbench (``benches/cal_logic_tb.sv``, run by ``scripts/logic_bench.py``) runs cal_logic in Icarus against a real-number model of each output in ``benches/offset_path.sv``: a path offset, the sign and six-bit DAC at (m + 1/2) times 3.0 mV, settling through the 1.4 ns output pole and a comparator with its own offset that decides 2 ns after the strobe. It runs 63 cases. The fixed ones are zero, half an LSB either way, just over one LSB, both ends of the range and beyond them, I and Q of opposite sign and unequal in both orders, and comparator offsets of plus and minus 2.9 mV. 48 more are drawn with seed 20261 over plus and minus 210 mV. Each code is checked against the level that the search must reach, the ends against the saturated codes, and every search against seven one-cycle strobes with park high and the output within 0.1 LSB of settled. Park must be the inverse of cal_done at every falling cal_clk edge. The second run of the same command starts with rst_n unknown and checks every output for X or Z at both clock edges through reset and two searches (reset_unknowns).

- No bug was found in cal_logic. ``read_slang`` and ``synth -top cal_logic`` with ``check -assert`` ran clean (169 generic cells and 32 flip-flops), and ``iverilog -Wall`` and ``verilator --lint-only -Wall`` reported nothing.
- A rising edge of cal_start during a search, its hold cycle included, is ignored. The testbench starts a second search only after cal_done, and the datasheet says so.
- The testbench first called ``$abs``, which is not a SystemVerilog system function, and Icarus rejected it. It now has its own magnitude function.
- A conditional empty string in ``$display`` was padded by Icarus to the width of the other string, which left trailing spaces in the case labels. The label is now printed by two separate calls.
- The Python runner first had a wall-clock limit of 120 s. It was removed, because the testbench ends itself by cycle count (60 cycles a search) and simulated time (200 us), and a limit in seconds would depend on the machine.
- The planted fault (``tests/faults/logic_park_early.patch``) releases park one cycle early, at the edge that takes the last decision. It gives 62 failures, one a search. Other slips tried on a scratch copy and not kept gave 123 (the trial bit cleared on the wrong comparator sense), 123 (a swapped sign bit), 353 (cmp_clk never raised) and 1071 (cal_done not cleared on a restart) failures.

Calibration logic flow
----------------------

``scripts/flow.py`` takes ``rtl/cal_logic.sv`` through the stock OpenROAD flow for ihp-sg13g2 (``flow/config.mk``) in a clean work folder, on at most two cores. Synthesis reads the SystemVerilog through Yosys's slang frontend. The flow repairs timing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together with a hold margin of 0.1 ns, on a 140 by 140 um die, the smallest that the power ring allows. ``flow/cal_logic.sdc`` sets cal_clk to 10 ns with a 5% early and late derate on cells and nets. The comparator decisions arrive 0.5 to 4.0 ns after the clock, because the comparator answers the cmp_clk that the block itself launches.

``flow/final_timing.tcl`` then times the routed layout with one corner's Liberty loaded at a time. It extracts the wires again with the flow's single nominal rule set and scales wire R and C by 1.11 at the slow corner and 0.89 at the fast one, which moved the slacks by only a few ps. It stops when a driver has no wire parasitics or when ``check_setup`` finds an unconstrained path. The route count comes from the flow's route metrics, and the detailed-route DRC report must agree with it.

The flow testbench through ``signoff sim`` gave a setup slack of 5.159 ns at the slow corner, a hold slack of 0.131 ns at the fast corner and no route violation (170 cells, 32 of them flip-flops, 3,279 um2 after repair). The flow's own multi-corner report agreed within 5 ps. It took 2 minutes 7 seconds of wall time and 2.6 core-minutes.

KLayout's DRC and LVS are not part of the testbench, because the routed logic is not a drawn block of this project and the flow's ``make lvs`` fails as installed. One hand run of the flow's ``make drc`` reported 15 items, all of them density and fill rules over the whole die, which the chip's top-level fill covers.

- ``adjust_rc`` before ``extract_parasitics`` stopped openroad with RCX-0004. The timing script scales only after extraction, then writes and reads the SPEF again.
- ``check_setup`` returns 1 when the constraints are clean and 0 when it finds a problem, the opposite of a shell status. The timing script stops on 0.
- A second ``make`` in an old work folder reused the previous results. The script deletes the flow's logs, objects, reports and results before each run.

Real-number model
-----------------

``model/channel.sv`` is the channel in complex baseband at a signed offset from the LO, run in Icarus. ``scripts/model_bench.py`` makes the block runs at the corner through the sign-off header and netlist (extracted mixer_core), writes their figures to a parameter file and runs the model on it. The model fails on a missing, repeated or unknown parameter.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
   * - A0 and pole to fb and to x
     - AC of one bb_lna with its bias (``benches/model/lna.sp``)
   * - Rf, Rx, C_lna
     - the same run: the real part of the input admittance, the current through a source held at the fb level, and the remaining susceptance
   * - LNA noise current at bb
     - ``.noise`` of the same path, referred through a noiseless 460 ohm
   * - Grec, weight ratio, output pole, output noise
     - AC and ``.noise`` of the recombiner with the trim and the 1 pF and 10 kohm loads (``recombiner.sp``)
   * - C_rf, Cbb
     - AC of the parked core at 1 GHz and at 5 to 15 MHz (``core_ac.sp``)
   * - Rsw with gaps, bank admittance at the LO
     - phase_gen and the core on a 4 GHz LO for 8 ns, rf from 50 ohm and bb forced through 1 mohm, with a 100 mV step and a 20 mV cos(k pi/4) pattern (``bank.sp``)
   * - compression
     - cubic fits to the DC transfer of the LNA (plus and minus 60 mV) and of the weight-1 pair (plus and minus 200 mV)

Each node's admittance is (1 + A)/Rf + s (Cbb + C_lna) + (1 - jA)/Rx, with A = A0/(1 + s/wp). The factor -j on Rx follows from path k-2 being sampled a quarter LO period earlier. The transistor S11 split confirms it: at tt the model gives -11.20 dB at +5 MHz and -10.56 dB at -5 MHz against the transistors' -10.71 and -10.59 dB, while +j would give -6.45 and -12.74 dB. The bank maps the node to the pin as Zin = Rsw + gamma Zbb || Rsh with C_rf across the pin.

The block figures from ``signoff sim signoff/channel.toml model_sweep`` at each corner (schematic blocks, extracted mixer_core) were:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - bb DC (V)
     - 0.169
     - 0.243
     - 0.158
     - 0.180
   * - A0 to fb and to x
     - 7.32, 8.95
     - 6.83, 8.36
     - 6.28, 7.74
     - 7.60, 9.27
   * - pole to fb and to x (MHz)
     - 33.4, 37.8
     - 29.5, 34.0
     - 31.7, 35.6
     - 34.8, 40.1
   * - Rin, Rf, Rx (ohm)
     - 500, 4157, 6185
     - 578, 4528, 6736
     - 634, 4618, 6868
     - 431, 3711, 5525
   * - C_lna, Cbb, C_rf (pF)
     - 5.65, 40.3, 1.35
     - 4.89, 41.2, 1.34
     - 5.38, 40.8, 1.38
     - 5.78, 39.7, 1.33
   * - Rsw with gaps (ohm)
     - 3.15
     - 6.10
     - 4.35
     - 2.49
   * - overlap loss (ohm a node)
     - 483
     - 916
     - 456
     - 543
   * - Grec, weight ratio, output pole (MHz)
     - 1.594, 0.684, 114.8
     - 1.559, 0.683, 112.4
     - 1.455, 0.688, 109.4
     - 1.629, 0.687, 119.1
   * - LNA noise current at 5 MHz (pA/sqrt(Hz))
     - 12.6
     - 11.6
     - 14.2
     - 10.7
   * - recombiner output noise at 5 MHz (nV/sqrt(Hz))
     - 16.2
     - 14.9
     - 17.0
     - 14.2

Some parts of the model are approximations rather than equations of the blocks:

- The overlap loss is the bank admittance measured at the LO minus the ideal bank terms (Rsw, Rsh and C_rf), entered as a conductance and susceptance at every node and held the same at every offset. It comes from a block run, but it absorbs whatever else the ideal bank misses, including any error in Rsw.
- A(s) and the output pole are single poles at their -3 dB points.
- The compression fits hold at DC and are applied at the blocker's offset. The weight-1/sqrt(2) pairs use the weight-1 fit.
- The noise figure is an estimate for I + jQ, one sideband. Every LNA's noise is a current at its bb node, the overlap conductance adds its thermal noise, Rsw and the harmonic folding (Rsh) add theirs, and the recombiner and trim add their output noise. The noise of the follower of path k-2 that reaches bb[k] through Rx is left out. A lone rppd read 1.0001 of 4kTR in ``.noise`` at every corner (the run fails outside 0.8 to 1.25).

The model testbench adds the transistor channel transient with tones at -5 and -20 MHz, built from ``benches/channel_lsb.sp`` with the cells of the sign-off netlist. Its lower-sideband figures matched the earlier channel_lsb testbench to the printed digits at every corner. The model's gain at -5 MHz was within -0.38 to +0.60 dB of the transistors (the model_gain row):

.. list-table::
   :header-rows: 1

   * - Corner
     - gain at -5 MHz, model and transistors (dB)
     - gain_error_db
     - S11 at -5 MHz, model and transistors (dB)
     - 20 MHz ratio below the LO, model and transistors (dB)
     - nf_db (estimate)
   * - tt
     - 31.35, 31.43
     - -0.07
     - -10.56, -10.59
     - -2.75, -2.99
     - 8.65
   * - slow_cold
     - 32.02, 31.42
     - +0.60
     - -17.38, -18.70
     - -3.59, -4.40
     - 8.07
   * - slow_hot
     - 29.64, 30.02
     - -0.38
     - -12.33, -13.47
     - -3.11, -3.44
     - 9.80
   * - fast_cold
     - 31.76, 31.72
     - +0.04
     - -9.71, -9.83
     - -2.56, -2.65
     - 7.33

The model does not reproduce the transistors' 20 MHz miss at slow_cold (-3.80 dB above the LO against -4.37 dB). Its own rows hold with thin margins: model_sweep_gain is 30.07 dB at slow_hot and model_sweep_gain_20mhz is -2.01 dB at fast_cold.

The noise figure estimate of 7.3 to 9.8 dB misses the specification's stretch figure of 5 dB. The LNA's input noise (about 2.1 to 2.9 nV/sqrt(Hz) at bb, mostly from its transistors, with Rf adding about 2 of the 12.6 pA/sqrt(Hz) at tt) dominates it, the recombiner and trim come second and the bank terms are small.

- The model on the plain N-path equations read 35.25 dB at +5 MHz against the transistors' 32.05 dB at tt, because it had no overlap loss. The driven-bank run now measures the node admittance at the LO, and the part beyond the ideal bank enters the node as the overlap loss.
- The first driven-bank run took the pulse sources of the mixer_core testbench, which are not the phase generator's pulses, and left the model 1.25 dB high at slow_cold. The bank run now drives the core from phase_gen on a 4 GHz LO, which brought every corner within 0.6 dB.
- Forcing bb through 1 ohm added most of an ohm to Rsw, because each node carries the full rf current through its feed during its window. The feed is now 1 mohm.
- The mixer_core testbench refuses slow_cold's bb DC of 0.243 V (its own 0.15 to 0.25 V window check), so Rsw comes from the model's own bank run.
- The name of ngspice's noise plot depends on the plots made before it. The decks use ``setplot previous`` after a two-point sweep, so that an integrated plot always exists.
- ``meas ... when`` echoes its result, so the shared figure parser saw names twice. The bank figures are read by their ``bank_`` prefix.
- The model's bank run reads Rsw as 3.15 ohm at tt, against 2.63 ohm from the mixer_core testbench at the same bias. The cause was not found. The overlap term absorbs the difference at the LO.
- ``scripts/hand_calc.py`` takes bb as sinc times the switch-side voltage, while power balance gives the switch-side voltage over sinc, 0.22 dB more gain. The hand table is left as it was run.

The planted fault ``tests/faults/lna_rf_length.patch`` draws Rf at 3.19 um instead of 31.9 um, a slipped decimal point. On a patched copy the model_sweep gain at tt reads 22.99 dB (Rin 70 ohm), so model_sweep_gain fails. A slip to 13.9 um reached only 29.83 dB, too close to the limit to be a clear catch, so the decimal slip is the planted one.

Tolerance at fast_cold
----------------------

The trap setting at ``reltol=1e-3`` had been compared with gear at ``reltol=1e-4`` at tt only. The lower-sideband transient was therefore run once more at fast_cold with gear at ``reltol=1e-4`` (``signoff sim`` on a copy of ``benches/channel_lsb.sp`` without its options line, extracted core). It read S11 at -5 MHz of -9.90 dB against -9.83 dB with trap, a gain of 31.81 against 31.71 dB and a 20 MHz ratio of -2.77 against -2.65 dB. The 20 MHz ratio moves by 0.12 dB, a little more than the 0.1 dB that the setting was held to at tt, and S11 below the LO misses -10 dB with either setting. The gear run took 70 core-minutes against about 17 for the trap run, so CI keeps trap.

Receive-mode offset source
--------------------------

Sample 26 at tt (18.49 mV in CI) was rerun by hand from the offset testbench's own deck with the mismatch draws kept in one group of devices at a time. The other devices used copies of the kit's device models, made at run time outside the repository, which take the same random draws and multiply them by zero, so every device keeps exactly the draw it has in the full run. The kit's own ``mm_ok=0`` skips the draw instead, so every later device then receives another device's value, and it was not used.

- The switches' gate-length draw alone moved Q by -14.8 of the -16.3 mV shift, their threshold draw by 0.3 mV, and the NAND3 gates and drivers by 1.2 mV.
- The kit draws one gate-length error for each device instance (2 nm sigma, not scaled with area), and the merged extraction gives each 50-finger switch one instance, so the whole switch takes a 1.5% length error. The shift of bb[k] follows the length of switch k+1 minus that of switch k-1 (0.055 mV/nm, correlation 0.94), which fits channel charge carried through rf from one neighbouring baseband node to the other. The parked search cannot see it, because no switch toggles while parked.
- Cutting the pulse overlap with a wider NAND3 clock pull-up (39, 24 and 1 ps, same draws) did not reduce the shift (-15.2, -23.9 and -14.5 mV).

Keeping the 400 switch fingers apart in the merged extraction, as Magic extracts them, was tried (``doc/attempts/offset_switch_fingers.rst``). Over 19 samples the offset read 2.05 to 21.14 mV, 4 of them above 10 mV, and in sample 13 the merged NAND3 gates and drivers moved Q by 10.1 of 11.9 mV, so they are the next source. The channel testbench at tt on the separate fingers met every row, but S11 read -10.13 dB against -10.71 dB on the merged core, and the channel and offset testbenches took about 1.5 times as long. The separate fingers most likely carry the higher switch resistance that the mixer_core testbench read on Magic's own netlist (3.03 against 2.87 ohm). The merge was therefore kept, and the S11 margin of the merged core is about 0.6 dB smaller on the unmerged netlist.

signoff's ``--samples`` refuses 1 and ``--seed 26`` gives seeds 260001 and 260002, so single samples were run by hand from signoff's deck with the seed changed.

These runs used the kit's statistics, one length draw for each merged device. The offset testbench now gives every merged device the statistics of its fingers ("Offset with the mismatch of drawn fingers").

RF mode
-------

Every MOS capacitor, and every device of 1 um length or more whose gate or channel carries the signal, is simulated with the kit's RF mode (``rfmode=1`` on the instance line). A node carries the signal when the baseband tone moves it: bb, x, fb and the outputs, the follower node n (one PMOS Vsg above bb), the drain of the input device and the recombiner's degeneration nodes. The rule covers two classes of device.

- Class A is driven by the signal at its gate and carries the signal current in its channel (an input, cascode, follower or switch), or is a MOS capacitor.
- Class B is a current source whose gate sits on a bias node and whose drain sits on a signal node. Its channel carries only its bias current, and the signal reaches it through its output conductance and drain junction.

Class A runs in RF mode. Class B keeps the default card, because its channel carries no signal current, and the measurement in the next section shows what that leaves out: at most 0.010 dB on any gain or ratio, 0.43% on any pole, 0.03 pF of the path's capacitance on bb and 1.4 to 2% of the LNA's and the recombiner's noise densities, against about 37% more CPU on every channel-level transient. The ``lna_bank``, block testbench and timing tables below were run with both classes in RF mode, before this choice, and class A alone differs from them by the amounts just given. A device whose gate and drain sit on bias nodes keeps the default model. The mixer core's inversion capacitors are set in its merged extraction and are not listed here.

.. list-table::
   :header-rows: 1

   * - Block
     - Device
     - L (um)
     - Class
     - RF mode
     - Reason
   * - bb_lna
     - xm1
     - 2
     - A
     - yes
     - input, gate on bb, drain on d1
   * - bb_lna
     - xmcx
     - 5
     - A
     - yes
     - MOS capacitor on x, sets the LNA pole
   * - bb_lna
     - xmbc
     - 1
     - A
     - yes
     - mirror cascode, gate on n
   * - bb_lna
     - xmpl
     - 4
     - B
     - no
     - load current source, gate on pg, drain on x
   * - bb_lna
     - xmpn
     - 4
     - B
     - no
     - follower current source, gate on pg, drain on n
   * - bb_lna
     - xmb
     - 2
     - B
     - no
     - mirror unit, gate on vbn, drain on cb, which follows n through xmbc
   * - bb_lna
     - xmfs
     - 1
     - B
     - no
     - follower sink, gate on vf, drain on fb
   * - bb_lna
     - xmpd, xmps
     - 4
     - none
     - no
     - gate and drain on pg or vf, bias nodes
   * - bb_lna
     - xmnf
     - 1
     - none
     - no
     - diode on vf, a bias node
   * - bb_lna
     - xmc, xmpf, xmsl
     - 0.5
     - none
     - no
     - under 1 um
   * - bb_lna
     - xmf, xms
     - 0.13
     - none
     - no
     - under 1 um
   * - recombiner
     - xsi7a to xsq3b (12 tails)
     - 2
     - B
     - no
     - gate on vbt, drain on a degeneration node
   * - recombiner
     - xlip, xlin, xlqp, xlqn
     - 1
     - B
     - no
     - load, gate on pb, drain on an output
   * - recombiner
     - xbn, xbp, xbtp, xbtd
     - 2, 1, 1, 2
     - none
     - no
     - bleed and tail references, gate and drain on vbn, pb or vbt
   * - recombiner
     - input pairs
     - 0.3
     - none
     - no
     - under 1 um
   * - bias
     - every device
     - 0.5 to 20
     - none
     - no
     - a bias block, every node is a bias node
   * - phase_gen
     - every device
     - 0.13
     - none
     - no
     - under 1 um, and no MOS capacitor (the input capacitors are cap_cmim)

Current sources in RF mode
~~~~~~~~~~~~~~~~~~~~~~~~~~

Whether class B needs RF mode was settled by measurement. The block testbenches were run with ``signoff sim signoff/channel.toml BENCH --corner X`` on the branch, with both classes in RF mode, and on a scratch copy with ``rfmode=1`` removed from class B only (schematic blocks, extracted mixer_core in ``model_sweep``). A bar was set before the runs: 0.02 dB for gains and ratios, and 1% for poles, for capacitances and conductances at 5 and 20 MHz and for the noise densities, at any corner. The path's capacitance on bb and the noise densities crossed it, and every gain, ratio and pole stayed under it. Class B still keeps the default card, for the reasons given below the table. The table gives the change that RF mode on class B makes, from class A alone to both classes.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - lna_bank path C on bb at 5 MHz
     - -0.80%
     - -0.83%
     - -1.05%
     - -0.88%
   * - lna_bank path C on bb at 20 MHz
     - -0.56%
     - -0.47%
     - -1.33%
     - -0.44%
   * - lna_bank path G on bb at 20 MHz
     - -0.18%
     - -0.21%
     - -0.20%
     - -0.22%
   * - lna_bank pole to x
     - -0.26%
     - -0.32%
     - -0.39%
     - -0.29%
   * - lna_bank x_ratio_20mhz_db
     - -0.003 dB
     - -0.006 dB
     - -0.007 dB
     - -0.002 dB
   * - model_sweep model gain at 5 MHz
     - 0.000 dB
     - 0.000 dB
     - +0.001 dB
     - 0.000 dB
   * - model_sweep model 20 MHz ratio
     - -0.006 dB
     - -0.009 dB
     - -0.010 dB
     - -0.005 dB
   * - block_lna_pole_x_mhz
     - -0.27%
     - -0.30%
     - -0.43%
     - -0.30%
   * - block_lna_noise_5mhz_pa
     - -1.88%
     - -1.82%
     - -1.40%
     - -2.02%
   * - block_out_pole_mhz
     - -0.24%
     - -0.30%
     - -0.32%
     - -0.35%
   * - block_g_rec
     - 0.00%
     - 0.00%
     - 0.00%
     - 0.00%
   * - block_rec_noise_5mhz_nv
     - +1.09%
     - +1.24%
     - +0.81%
     - +1.43%

The path's capacitance on bb is a small negative figure (-3.1 to -5.7 pF at 5 MHz, -0.58 to -2.7 pF at 20 MHz), so its 1% is only 0.03 pF at slow_hot, but it is a printed capacitance and it crosses the bar there. The LNA's noise crosses the same 1% at every corner and the recombiner's at three, and they are the larger effect. A current source whose drain sits on a signal node puts its own channel noise into that node, so the model card of xmpl, xmpn, xmfs and the recombiner's tails and loads sets part of each block's noise. That noise belongs to the estimate of the noise figure, which is a stretch figure, and 2% of a noise density moves it by under 0.1 dB. Class B keeps the default card, and the 1.4 to 2% is a known approximation of the noise estimate. With RF mode taken off one bb_lna current source at a time at slow_hot, path C at 5 MHz moved by 0.015 pF for xmfs, 0.014 pF for xmpl, 0.004 pF for xmpn and under 0.001 pF for xmb, so no single device crosses the bar on its own. The gains, ratios and poles moved by about half their bars at most (0.010 dB and 0.43%), and the bank share and bb DC did not move. The ``lna`` testbench at tt read A0 7.5126 with both classes against 7.5132 with class A alone, Rin 488.30 against 488.26 ohm and the pole to x 35.13 against 35.22 MHz. Each ``lna`` and ``lna_bank`` run took about 2 s of CPU either way, and each ``model_sweep`` run 55 to 117 s, between 3% less and 11% more with class B in RF mode, which is within the spread from run to run.

One path with its bank share
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``lna_bank`` testbench (``benches/lna_bank.sp``) runs an AC analysis of one bb_lna path with the bias block and the bank share of one node as drawn in the core: two cap_cmim of 72 by 72 um and the 200u/10u PMOS inversion capacitor in RF mode, gate on bb and the rest on vdd. The antenna reaches bb through 460 ohm and a 1 uF block, rx is tied to bb as in the ``lna`` testbench, and x carries 60 fF. It prints the conductance and capacitance that the bank share (``bank_``) and the path (``path_``) put on bb at 5 and 20 MHz, the path's A0, Rin and pole to x, and the ratio of the response at x to the antenna at 20 MHz over 5 MHz (``x_ratio_20mhz_db``). That ratio follows the channel's gain_20mhz_rel_db but is not the same figure, because the single path has no Rx cross feedback, C_rf or switches. The testbench has no row, and each run takes about 2 s of one core. signoff runs no testbench without a row, so CI does not run it, and its figures below come from ``signoff sim``.

The schematic runs of ``lna_bank`` at the four corners (``signoff sim signoff/channel.toml lna_bank --corner X``) are compared below with the same testbench on a scratch copy with every ``rfmode=1`` removed, in the bank share, bb_lna and the recombiner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - bank G at 5 MHz (uS), default / RF mode
     - 0.33 / 54.8
     - 0.05 / 58.1
     - 0.10 / 64.2
     - 0.80 / 47.8
   * - bank G at 20 MHz (uS)
     - 0.43 / 781.6
     - 0.18 / 813.4
     - 0.23 / 862.3
     - 0.89 / 701.6
   * - bank C at 5 MHz (pF)
     - 39.97 / 40.93
     - 40.91 / 41.82
     - 40.45 / 41.29
     - 39.36 / 40.41
   * - bank C at 20 MHz (pF)
     - 39.97 / 38.96
     - 40.91 / 39.55
     - 40.45 / 38.51
     - 39.36 / 38.99
   * - path G at 5 MHz (uS)
     - 2002.6 / 1996.5
     - 1599.7 / 1594.5
     - 1583.5 / 1578.5
     - 2319.8 / 2313.0
   * - path G at 20 MHz (uS)
     - 1562.0 / 1520.0
     - 1196.0 / 1163.4
     - 1206.9 / 1178.9
     - 1838.6 / 1787.2
   * - path C at 5 MHz (pF)
     - -3.89 / -4.64
     - -3.56 / -4.14
     - -2.58 / -3.15
     - -4.82 / -5.71
   * - path C at 20 MHz (pF)
     - -1.54 / -1.80
     - -1.21 / -1.38
     - -0.45 / -0.58
     - -2.32 / -2.70
   * - A0
     - 7.521 / 7.519
     - 6.445 / 6.443
     - 6.499 / 6.497
     - 7.801 / 7.798
   * - Rin (ohm)
     - 487.8 / 487.9
     - 608.2 / 608.3
     - 615.8 / 616.0
     - 421.7 / 421.8
   * - pole to x (MHz)
     - 39.74 / 35.13
     - 35.79 / 32.28
     - 37.48 / 32.91
     - 42.04 / 37.33
   * - x_ratio_20mhz_db
     - -3.90 / -4.51
     - -4.74 / -5.28
     - -4.75 / -5.28
     - -3.29 / -3.91
   * - change of the ratio (dB)
     - -0.61
     - -0.54
     - -0.54
     - -0.62
   * - of which the bank share alone (dB)
     - -0.45
     - -0.36
     - -0.32
     - -0.51

The last row comes from a third run of the scratch copy with RF mode only on the bank share. RF mode therefore moves the single path's 20 MHz ratio by -0.54 to -0.62 dB, in line with the design review's estimate of -0.4 to -0.6 dB for the channel. About three quarters of it is the inversion capacitor's loss, and the rest is the LNA pole, which falls by 3.5 to 4.7 MHz at every corner. Run one at a time at tt on the path alone, xmcx moved the pole from 39.7 to 36.2 MHz and xm1 to 38.5 MHz, while xmb, xmbc, xmpl, xmpn and xmfs each moved it by less than 0.1 MHz and the ratio by less than 0.002 dB. A0 and Rin do not change in their third digit.

RF mode selects the kit's RF model card, which differs from the default card in more than the non-quasi-static charge (``swnqs``). Its charge width and length terms (``dwq``, ``dlq``) change with ``rfmode``, and it adds a gate resistance (``rshg``, ``rgo``) and substrate and junction resistances. A scratch copy of the kit's model files with ``swnqs`` set to 0 separated the parts at tt. On the inversion capacitor alone (AC at bb = 0.17 V) the conductance at 20 MHz was 0.33 uS with the default card, 228 uS with the RF card without its non-quasi-static charge, 595 uS without its gate resistance and 782 uS with the whole card, and the RF card without its non-quasi-static charge gave 25.5 pF at 5 MHz against 24.4 pF with the default card. On ``lna_bank`` the RF card without its non-quasi-static charge put the pole at 36.6 MHz and the ratio at -4.26 dB, so at tt about -0.25 dB of the -0.61 dB comes from the channel charge and -0.36 dB from the card's gate resistance and charge geometry. The geometry terms describe the kit's RF transistor layouts, so the figures above are only as honest as the drawn devices are close to those layouts. That matters most for xmcx, whose two 5.5 um fingers took about 9% more gate charge and lowered the pole by as much.

Note that ngspice resolves the model card include inside the kit's device subcircuits against the last library directory it read, so a modified copy of the kit only takes effect when every ``.lib`` line of the deck points into the copy.

Block testbenches before and after
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block testbenches that include bb_lna, the recombiner and the bias were run with ``signoff sim signoff/channel.toml BENCH --corner X`` (schematic blocks, extracted mixer_core in ``model_sweep``) on a scratch copy of the commit before RF mode and on the branch after it. CPU time is user time from ``/usr/bin/time`` while other work kept all eight cores busy, so it varies by about a quarter from run to run.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Corner
     - Figure
     - Before
     - After
     - CPU before / after (s)
   * - lna
     - tt
     - A0, Rin (ohm), pole to x (MHz)
     - 7.515, 488.2, 39.74
     - 7.513, 488.3, 35.13
     - 1.9 / 2.0
   * - lna
     - slow_cold
     - A0, Rin (ohm), pole to x (MHz)
     - 6.443, 608.3, 35.79
     - 6.442, 608.4, 32.28
     - 2.2 / 2.1
   * - startup
     - tt
     - bias_ratio, lna_ratio
     - 1.00, 1.00
     - 1.00, 1.00
     - 4.1 / 5.0
   * - startup
     - slow_cold
     - bias_ratio, lna_ratio
     - 1.00, 1.00
     - 1.00, 1.00
     - 3.6 / 4.9
   * - stability
     - tt
     - phase margin (deg)
     - 98.88
     - 98.23
     - 11.4 / 47.5
   * - stability
     - slow_cold
     - phase margin (deg)
     - 102.22
     - 101.65
     - 33.1 / 162.3
   * - model_sweep
     - tt
     - gain (dB), 20 MHz ratio (dB), pole to fb (MHz)
     - 31.92, -2.47, 33.4
     - 31.94, -2.66, 30.0
     - 67 / 77
   * - model_sweep
     - slow_cold
     - gain (dB), 20 MHz ratio (dB), pole to fb (MHz)
     - 32.58, -3.80, 29.5
     - 32.60, -4.03 (missed), 27.1
     - 102 / 106
   * - model_sweep
     - slow_hot
     - gain (dB), 20 MHz ratio (dB), pole to fb (MHz)
     - 30.07, -3.07, 31.7
     - 30.08, -3.32, 28.3
     - 56 / 59
   * - model_sweep
     - fast_cold
     - gain (dB), 20 MHz ratio (dB), pole to fb (MHz)
     - 32.44, -2.01, 34.8
     - 32.46, -2.17, 31.5
     - 89 / 92

bb DC did not move in its fourth digit. model_sweep_gain_20mhz now misses at slow_cold by 0.03 dB and stands in ``signoff/pending``. The model sees only the path's part of RF mode. Its Cbb is the imaginary part of the parked core's node admittance, so the inversion capacitor's loss does not reach it even once the core runs in RF mode, and the single-path runs above suggest the model's 20 MHz ratio then reads about 0.3 to 0.5 dB high. The full channel and model testbenches were not run, so the channel rows still carry their figures from before RF mode.

Simulation time in RF mode
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each device in RF mode adds internal nodes for its channel charge and its gate, substrate and junction resistances. The AC testbenches barely notice (``lna`` and ``lna_bank`` take about 2 s either way), but ``stability`` runs 96 AC sweeps over eight paths and took 4 to 5 times as long (table above). The transient cost was measured on two scratch decks at tt, each run with and without RF mode:

.. list-table::
   :header-rows: 1

   * - Run
     - RF mode on
     - CPU (s)
     - Transient iterations
   * - 20 ns, eight paths with Rx, recombiner, eight bank shares (trap, ``reltol=1e-3``, 10 ps maximum step)
     - nothing
     - 11.4, 14.1
     - 4,343
   * -
     - bank shares only
     - 15.3, 16.7
     - 4,662
   * -
     - bb_lna only
     - 18.9, 22.5
     - 4,427
   * -
     - recombiner only
     - 21.8, 22.1
     - 8,912
   * -
     - everything
     - 31.6, 37.5
     - 4,578
   * - channel testbench cut to 30 ns (``signoff sim``, schematic blocks, extracted core without RF mode)
     - nothing
     - 186, 189 (138, 131 in the transient)
     - 17,842
   * -
     - bb_lna and recombiner
     - 231, 266 (162, 194 in the transient)
     - 17,961

On the small deck RF mode costs about 2.6 times, mostly in the matrix solution, and the recombiner's tails and loads cost the most. In the channel the core and the phase generator dominate, and the two pairs of runs put the growth at 17% and 48% for the transient and 24% and 41% for the whole run. The spread comes from the load that other work put on the machine.

The three cases of the RF-mode rule were then timed on the same 30 ns cut of the channel testbench deck that ``signoff sim signoff/channel.toml channel --corner tt`` writes (schematic blocks, extracted core without RF mode, ``rusage all`` after the transient), run by hand with signoff's ``.spiceinit``. Each case ran three times, two at a time, while other work kept the machine busy.

.. list-table::
   :header-rows: 1

   * - RF mode on
     - CPU of the whole run (s)
     - Of it in the transient (s)
     - Matrix factoring in the transient (s)
     - Transient iterations
   * - nothing
     - 196, 133, 180
     - 157, 102, 143
     - 10.3, 6.3, 9.9
     - 17,842
   * - class A only (xm1, xmcx, xmbc)
     - 213, 207, 202
     - 182, 167, 163
     - 20.6, 19.5, 19.1
     - 17,886
   * - classes A and B (this branch)
     - 294, 238, 273
     - 242, 192, 222
     - 47.3, 36.7, 45.0
     - 17,961

The iterations hardly change, so the cost is in each iteration, and the matrix factoring, which grows with the internal nodes of the RF-mode devices, grows fastest. On the medians RF mode on both classes adds 52% to the whole run and class A alone 15%, so class B carries about 70% of the cost. Applied to the clean-clone CPU times, the channel, model and offset testbenches would take about 70 to 120 core-minutes more in all with both classes, on top of a CI that already needs 268 to 283 of its 240, and about 30% of that with class A alone. Class B keeps the default card ("Current sources in RF mode" above), so the channel-level testbenches pay the 15% of class A and not the 52% of both classes.

Start of a transient in RF mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An RF-mode device leaves its operating point at the first time point of every transient in this ngspice (ngspice-45 with the kit's OSDI files). A lone 20u/2u NMOS at tt with its gate and drain held at 0.6 V shows the mechanism (hand deck outside the repository). Its operating point gives 306.7 uA, the same as the default card. In the first step of 10 fs the charge unknowns of the non-quasi-static model fall from their operating-point values to under 0.3% of them, the drain current jumps to 173 mA, and the channel charge refills in about 0.5 ns. With gear the current is then back at 306.7 uA. With trap, the method of the channel-level testbenches, it keeps alternating from one time point to the next between 143 and 470 uA around a mean of exactly 306.7 uA, still 327 uA peak to peak from 50 to 100 ns. Trap with ``xmu=0.49`` damps this to under 1 pA after 5 ns.

The kit's RF card sets ``swnqs`` to 5, and the model then computes the channel charge at five points along the channel, each as ``idt()`` of its continuity equation with the quasi-static charge as initial condition. In the public sources of OpenVAF and of ngspice's OSDI interface, which fit what the lone device shows (the kit's OSDI files do not name the compiler version that built them), OpenVAF compiles such an ``idt()`` into an extra unknown that is forced to its initial condition, with a reactive part of zero, while integration is off, and ngspice's OSDI interface keeps integration off at the operating point and at the first time point of a transient, whose reactive part it stores as the charge history. At the second time point integration is on, the history is zero while the unknown holds the whole charge, so the integration formula sees the channel charge appear within one femtosecond step and drives it to almost zero. The fault lies in the hand-over from the operating point to the transient in the compiled model and the simulator, not in the circuit or the kit's card, and it cannot be mended in the project. The same happens after ``optran``, whose own settling transient does not help, because the measured transient starts again from a stored history of zero. Initial conditions do not help either. Started with ``uic`` from the same node voltages, the lone device began at +6.5 mA instead of -0.31 mA and took the same 0.5 ns to settle.

The channel testbench deck that ``signoff sim signoff/channel.toml channel --corner tt`` writes (schematic blocks, extracted core) was cut to 30 ns and run with both classes in RF mode, with class A only and without RF mode. It was then run for 60 ns with park held high throughout, so that the receive start at 1 ns does not hide the kick. In the first nanosecond of the 30 ns runs x0 rose from 0.578 V to 1.106 V with both classes and to 0.945 V with class A only, vbn from 0.454 V to 0.617 V and 0.467 V, and both outputs fell together by 81 mV and 26 mV. Without RF mode nothing moved by more than 0.1 mV before park fell. After park falls the channel's own start moves x0 by about 0.2 V and the differential output by about 80 mV within 30 ns, so the kick cannot be read there. At 30 ns x0 read 0.7388 V, 0.7436 V and 0.7408 V and the differential output 83.98, 82.88 and 82.39 mV. The parked runs give the settling of the kick alone. The table gives the mean difference from the parked run without RF mode over the nanosecond before each time, with both classes in RF mode.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - x0 (mV)
     - outputs, common (mV)
     - outputs, differential (uV)
     - vbn (mV)
     - bb0 (mV)
   * - peak
     - +528
     - -81
     - -207
     - +163
     - +5.7
   * - 10
     - -9.8
     - +11.9
     - -0.1
     - -1.42
     - +1.16
   * - 20
     - -9.8
     - +13.4
     - -27.7
     - -1.32
     - +0.30
   * - 30
     - -4.5
     - +5.7
     - -15.1
     - -0.57
     - -0.18
   * - 40
     - -1.5
     - +1.4
     - -4.7
     - -0.16
     - -0.33
   * - 50
     - -0.42
     - +0.10
     - -0.5
     - -0.01
     - -0.34
   * - 60
     - -0.18
     - -0.07
     - +0.5
     - +0.02
     - -0.30

The kick is the same on every path, so the differential output sees at most 0.21 mV of it, and under 5 uV from 40 ns on. It has therefore settled, as far as the figures can tell, before the offset search's first decisions 40 to 60 ns after the start and before the channel's first window at 60 ns, where the common mode is still 0.07 mV off and bb 0.3 mV. The 60 ns of settling that the channel-level testbenches already allow is the remedy, and no testbench change is needed for the kick. With class A alone the kick was smaller and shorter. x0 peaked at +368 mV but was within 1.8 mV at 10 ns and 0.14 mV at 20 ns, vbn peaked at +13 mV and the differential output at 34 uV. Most of the slow part therefore comes from the class B devices whose gates sit on vbn (the recombiner's tails and xmb). Their charge jump lifts vbn by 163 mV, and vbn then returns with a time constant of about 10 ns.

Trap's alternation from point to point also reaches the channel. In the parked run with both classes the supply current stood 1 to 13 mA away from the mean of its two neighbouring time points (median over each nanosecond), against 1.7 uA without RF mode, and x0 0.3 uV. The parked run with ``xmu=0.49`` added to the options line brought this back to 1.7 uA and 0.02 uV and moved no saved node by more than 0.25 mV in the first steps, 36 uV after 1 ns or 5 uV after 40 ns, so the kick and its settling are unchanged. In the 30 ns receive run, however, ``xmu=0.49`` moved the differential output by up to 0.24 mV of about 84 mV, because it also damps the integration of the receive signal. The alternation is far below any figure's resolution in the node voltages, so ``xmu`` is not needed for the figures, and a change of the channel-level options would have to be checked at every corner first.

Design failures
~~~~~~~~~~~~~~~

- The ``startup`` testbench failed at tt and slow_cold with a time step too small 50 to 60 ps into the transient, on the copy of the path that starts in its on state. The kit's RF-mode devices do not start a transient at their operating point in this ngspice. A lone 20u/2u NMOS with fixed gate and drain voltages jumped from 179 uA to 364 mA of drain current in the first step and took about 0.4 ns to return, and one path with its bank share, started from its operating point at tt, swung x from 0.58 V to 1.17 V and was still 1.1 mV off at 100 ns and 0.12 mV off at 300 ns. The copy that starts on is now read at its operating point, and its supplies are held at 0 V during the ramp, so the ratio compares the same two states as before. The planted fault on the start-up device still fails the row at slow_cold (bias_ratio 0.0001) and passes at tt, as it did before.
- The same kick reaches every transient that includes these blocks. In the channel testbench at tt it settles before the first window and before the offset search's first decisions ("Start of a transient in RF mode" above). The model's driven-bank run is shorter. With its bb forced through 1 mohm, one inversion capacitor in RF mode still pushed 0.62 mA on average into its source from 6 to 8 ns, where no current should flow, so that run needs a longer settling time once the core runs in RF mode.
- model_sweep_gain_20mhz missed at slow_cold after RF mode (-4.03 dB against -4 to -2, -3.80 dB before). RF mode on xmcx and xm1 lowered the LNA pole to fb from 29.5 to 27.1 MHz there. It is not mended here, because the pole, Rf and Rx are chosen again on the model with the LNA input that replaces the inversion capacitor, and the row stands in ``signoff/pending``.

Merged and per-finger views of the drawn core
---------------------------------------------

The channel testbenches simulate the drawn core from its extraction. Magic gives every finger a device of its own (2,432 MOS), and ``make extract`` writes three views of that netlist:

.. list-table::
   :header-rows: 1

   * - File under build/extracted
     - Subcircuit
     - Use
   * - mixer_core_merged.spice
     - mixer_core
     - every configuration (113 MOS)
   * - mixer_core_fingers.spice
     - mixer_core_fingers
     - beside the merged view in the core_views testbench
   * - mixer_core_fingers_cell.spice
     - mixer_core
     - channel runs on the per-finger view, ``-D core=build/extracted/mixer_core_fingers_cell.spice``

Both views carry ``rfmode=1`` on every MOS capacitor and every device of 1 um length or more, which in the core are the 160 fingers of the PMOS inversion capacitors. The channel configuration selects the view through its ``core`` entry of [vars], and its default is the merged view. ``signoff sim`` accepts ``-D`` as ``signoff run`` does.

A merged device is one finger of the group written with ``m`` set to the finger count and the mean areas and perimeters of its fingers (drain and source sides kept apart, swapped fingers turned round). Fingers are merged only with fingers of the same nets, length, width and ``ng``, and fingers without junction areas (``as=0``) form groups of their own, because the kit then computes all four values from w and ng. A finger whose perimeter is below its width would be kept apart, because PSP clips its STI edge length at zero for each finger and a sum would not. None of the present core's fingers is clipped.

Why the merge changed the core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first merge wrote each group as one device with w summed and ng set to the finger count. The kit's lv model card divides the outer fringe capacitance by ng (``cfrw = 2e-16/ng``, 0.2 fF for each um of width on each side of a lone finger), so a 50-finger device kept 1/50 of the fringe that fifty extracted fingers carry. On-resistance does not depend on it, which is why one 250 um device with ng=50 and fifty 5 um fingers read the same. The junction sums, the swapped fingers and the MOS capacitors were handled correctly. The kit's RF mode also depends on ng (the charge length gains 40 nm below three fingers), so with rfmode=1 on the inversion capacitors only a merge that keeps ng=1 matches the fingers.

The difference was found on path 0 cut out of the extraction (its NAND3, taper, switch, bank and every wire capacitor to those nets, other nets grounded), run by hand in ngspice at tt with the signoff header. These slice decks were scratch runs and are not kept in the repository. The clock ran at 4 GHz with 25 ps edges and both rails held high, and rf and bb0 were held at 0.2 V:

.. list-table::
   :header-rows: 1

   * - Slice figure at tt
     - Per-finger
     - ng merge
     - m merge
   * - On-resistance, switch on, DC (ohm)
     - 3.585
     - 3.585
     - 3.585
   * - Capacitance at rf, switch off, 1 GHz (fF)
     - 203.0
     - 154.1
     - 203.0
   * - Switch gate rise, 10 to 90% (ps)
     - 26.3
     - 19.7
     - 26.3
   * - Switch gate fall, 90 to 10% (ps)
     - 28.0
     - 20.8
     - 28.0
   * - Last-stage gate (b0) rise and fall (ps)
     - 69.4, 49.9
     - 52.2, 34.9
     - 69.4, 49.9
   * - Clock to switch gate, mid-swing (ps)
     - 116.3
     - 97.0
     - 116.3
   * - Switch gate pulse width, mid-swing (ps)
     - 169.0
     - 155.6
     - 169.0

A lone switch in the same way read 199.4 fF at rf as fifty fingers against 150.5 fF as one ng=50 device, and 155.3 against 106.4 fF with every junction area set to zero, so the 49 fF is not in the junctions. The whole core read 1,730 fF at rf with every switch off on the per-finger view and 1,339 fF on the ng merge. The lost fringe also sat between gate and drain of every driver, so the ng merge gave faster, narrower and earlier gate pulses.

On the mixer_core testbench at tt (``signoff sim``, no rfmode) the switch resistance read 2.543 ohm on Magic's netlist, 2.543 ohm on the m merge and 2.881 ohm on the ng merge. Wider pulses overlap more, and this testbench's figure rewards overlap. The 3.03 ohm recorded earlier for Magic's own netlist was not reproduced on the present layout. With rfmode=1 on the inversion capacitors the merged core reads 2.469 ohm. The per-finger run took 315 s of one core against about 30 s merged.

The kit's mismatch draws follow the same instances. The threshold and mobility sigmas scale with 1/sqrt(m w l), so they are unchanged. The width draw (4 nm) now falls on a 5 um finger instead of a 250 um device, 0.08% of the width against the 1.5% of the length draw that sets the switches' share of the offset.

One MOS capacitor finger of path 6 carries the whole diffusion of vdd (as = 4,471 um2, ps = 14.3 mm), which Magic puts on one terminal. Its drain, source and bulk are all vdd, so it carries no signal, and it is left as extracted.

View rows
~~~~~~~~~

The core_views testbench (``benches/core_views.sp``) drives the merged core and the per-finger core side by side from copies of the mixer_core testbench's sources. It takes the switch resistance of each view as the mixer_core testbench does, with the 4 GHz drive. C_rf is the susceptance at the rf pin over 2 pi f at 1 GHz, at the operating point with every switch off (clock and rails low) and rf and every bb at 0.2 V. The rows view_switch_resistance (at most 0.1 ohm apart) and view_rf_capacitance (at most 2% apart) in the mixer_core configuration hold the two views together. ``signoff sim signoff/mixer_core.toml core_views`` (extracted core) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rsw merged (ohm)
     - Rsw per-finger (ohm)
     - Difference (ohm)
     - C_rf merged (fF)
     - C_rf per-finger (fF)
     - Difference (%)
     - CPU (min)
   * - tt
     - 2.4686
     - 2.4686
     - 0
     - 1,731.9
     - 1,731.9
     - 3e-12
     - 8.8
   * - slow_cold
     - 4.1023
     - 4.1024
     - 4.7e-5
     - 1,742.7
     - 1,742.7
     - 3e-10
     - 9.7
   * - slow_hot
     - 3.5937
     - 3.5937
     - 0
     - 1,756.5
     - 1,756.5
     - 3e-12
     - 8.1
   * - fast_cold
     - 2.0091
     - 2.0091
     - 0
     - 1,714.0
     - 1,714.0
     - 7e-13
     - 10.1

The two views agree to the printed digits, as they must, because every merged device is its fingers' own model instance with m copies. The per-finger core takes almost all of the 36 core-minutes, which CI's budget has to carry. Before the mend the same comparison would have failed both rows (Rsw 2.881 against 2.543 ohm and C_rf 1,339 against 1,730 fF at tt, from the runs above).

Channel on both views
~~~~~~~~~~~~~~~~~~~~~

Schematic blocks with the extracted core, merged view / per-finger view, channel testbench at tt (``signoff sim signoff/channel.toml channel --corner tt``, the per-finger run with ``-D core=build/extracted/mixer_core_fingers_cell.spice``, both from the tree of commit 170803a, whose ``benches/channel.sp`` is that of commit ac54da4, with the merged areas written to six digits instead of nine):

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Merged view
     - Per-finger view
   * - s11_5mhz_db
     - -9.431 (missed, at most -10)
     - no value
   * - reflection_200mhz_db
     - -1.216
     - no value
   * - gain_5mhz_db
     - 31.93
     - no value
   * - gain_20mhz_rel_db
     - -3.13
     - no value
   * - sideband_rejection_db
     - 49.70
     - no value
   * - power_mw
     - 41.70
     - no value
   * - blocker_drop_db
     - 0.843
     - no value
   * - CPU (min)
     - 29.8
     - 88.2, stopped

The per-finger run was stopped by the testbench's 90-minute limit before the end of its 490 ns transient, so it gave no figure. Its operating point took about 5 minutes, and the transient ran for the rest. The merged view stands for it through the view rows above, which is a statement about the core and not a run of the channel.

Against the clean-clone figures on the earlier merge (S11 -10.71 dB, 20 MHz ratio -2.54 dB, power 36.8 mW), the mended core reads S11 1.3 dB worse, a 20 MHz ratio 0.6 dB lower and 4.9 mW more power. The two changes were not run apart. The lower 20 MHz ratio is the size that the design review gives for the inversion capacitors' channel loss. The extra power fits the fringe that the gate drivers now charge every LO cycle. S11 misses the specification's -10 dB at tt, and with it the conduction testbench at tt (``signoff sim``, merged view) reads gate edges of 26.27 ps rising and 28.81 ps falling against 25 ps, where the earlier merge met them. All three are in the pending list. The other corners and the other testbenches that include the core (model, model_sweep, offset, phase_gen_3g, phase_gen_4g) were not rerun on the mended core.


The final pair was run on the circuit of commit 7151187, where the core's inversion capacitors and the class A devices run in RF mode, rf is held in park and the channel testbench uses trap with ``xmu=0.49`` and KLU. The merged view is the channel testbench of the clean-clone run at tt, and the per-finger view is the deck that ``signoff sim signoff/channel.toml channel --corner tt -D core=build/extracted/mixer_core_fingers_cell.spice`` writes, run by hand with ngspice and signoff's ``.spiceinit``, because the testbench's 90-minute limit stops it in ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Merged view
     - Per-finger view
   * - s11_5mhz_db
     - -9.330
     - -9.372
   * - reflection_200mhz_db
     - -1.341
     - -1.340
   * - gain_5mhz_db
     - 31.933
     - 31.968
   * - gain_20mhz_rel_db
     - -3.290
     - -3.284
   * - sideband_rejection_db
     - 50.04
     - 57.89
   * - power_mw
     - 41.11
     - 41.12
   * - blocker_drop_db
     - 0.564
     - 0.609
   * - CPU (min)
     - 33.4
     - 145.8

The two views agree within 0.05 dB on every dB figure but the sideband rejection, whose image lies under 0.4% of the wanted tone, and within 0.01 mW on power. That is inside the 0.1 dB that a change of the matrix solver alone moved the same figures at tt ("Step control with RF mode"), so the merged view stands for the drawn fingers in the channel. S11 misses -10 dB on both views. The per-finger run took 4.4 times the CPU of the merged one (49,340 accepted points against 53,132, so the cost is in each point).

Park hold and offset settling
-----------------------------

Park now holds rf at the baseband common mode. An NMOS of 4 by 0.13 um (``xrfpark`` in ``circuits/channel.spice``, gate on park) ties rf to the star node, which sits at the baseband common mode while park is high (0.170 V at tt). Its on-resistance is about 230 ohm (213 to 253 ohm with rf at 0.17 to 0.25 V), so the 100 pF DC block of the testbenches charges with about 25 ns, and the operating point already puts rf there. With park low it adds 3.9 fF to rf (3.70 to 3.93 fF with rf at 0.10 to 0.40 V, star held and park at 0 V), against the 0.1 pF allowed. These figures come from a one-device AC and operating-point run of the kit's tt model at 0.1 to 1 GHz, run by hand with ngspice. The device joins only rf and star, so each baseband node still sees its 460 ohm to one common point, and the star carries only common-mode current through it. ``stability`` at tt (``signoff sim``, schematic, with the device and the antenna's DC block added to its park network) read the same lowest margin before and after (98.88 degrees, park low without the antenna), and the peak of the Rx loops in park moved from -24.95 to -24.92 dB. The star hold below, added there as well, changed no loop.

Park falling kicked the floating star to -0.19 V through the channel charge of the eight star switches, and the star had recovered only to -0.08 V 80 ns later (offset testbench, tt, seeds 1 and 2). Below vss the star switches conduct weakly, so every baseband node leaked into the star for the whole receive window. The star is now held at vss while park is low (``xstarhold`` with a minimum inverter on park), and it reaches 0 V within 2 ns of park falling.

You can check the settling with the outputs averaged over 2 ns windows after park falls. With rf held, rf stays within 1 mV of its receive-mode level (0.171 V) from 6 ns on, so the DC block no longer recharges. The outputs still swing by up to 12 mV, peaking 10 to 12 ns after park falls, and then settle with a time constant of about 7 ns. After 40 ns a slower wander of up to about 1 mV over 20 to 30 ns remains (seed 1, I: -7.06 mV at 40 ns, -6.09 mV at 48 ns and -4.71 mV at 74 ns). Seeds 3 and 4 of the final run below also show a slower decay, with I still moving by about 0.1 mV a ns 40 ns after park falls (seed 4: -7.85 mV at 24 ns, -5.90 mV at 40 ns and -5.31 mV at 48 ns). The reading window is therefore 40 to 45 ns after park falls and the confirming window 50 to 55 ns, each five periods of the 1 GHz LO, so that a decay of 7 ns would show as three quarters of its remaining size. ``offset_after_mv`` comes from the reading window, ``offset_late_mv`` from the confirming one, and ``offset_settle_mv`` is the larger move of I or Q between them. The row ``offset_settle`` holds it at 0.5 mV over the 30 samples.

.. list-table:: Settling at tt (``signoff sim``, seeds 1 and 2, extracted mixer_core, the rest schematic)
   :header-rows: 1

   * - Circuit
     - Sample
     - offset_after_mv
     - offset_late_mv
     - offset_settle_mv
   * - rf held, star floating
     - 1
     - 14.76
     - 15.36
     - 0.59
   * - rf held, star floating
     - 2
     - 1.98
     - 2.92
     - 0.94
   * - rf held, star held
     - 1
     - 17.28
     - 16.89
     - 0.42
   * - rf held, star held
     - 2
     - 1.99
     - 1.78
     - 0.21

Adding or removing a device changes the draws of every later device, because the kit deals its mismatch draws in netlist order. A seed before and after a netlist change is therefore a different sample, and only the spread over many samples can be compared.

Offset trim for the channel runs
--------------------------------

Every device of the trim is evaluated at every timepoint of every channel-level run, although the codes and the comparators only hold a level outside the search. The code inverters of bits 0 to 5 and their dump switches were therefore removed (36 devices, 136 instances down to 100). An off bit now leaves its current source in triode at zero current, and the code drives only its on switch. The sign bit keeps its inverter, because both sign switches need it. ``trim`` at tt (``signoff sim``, schematic) read an LSB of 3.218 mV afterwards, against 3.22 mV in CI at commit a32a4ab, a search residual of 0.92 mV and a comparator offset of 0.32 mV. The trim's own power fell, because no unit is dumped into vdd at small codes. The ``trim`` deck that signoff wrote at tt, run by hand with ngspice before and after both changes of this section, side by side on the same machine, took 210 and 178 s of analysis time, with the same LSB (3.218 mV) and comparator offsets of 0.315 and 0.317 mV.

Every device of 1 um or longer whose gate or channel carries the signal should run with the kit's RF mode (``rfmode=1``, the NQS model). The trim holds no MOS capacitor. The decisions are:

.. list-table::
   :header-rows: 1

   * - Devices
     - Length
     - Model
     - Reason
   * - preamplifier input pairs (``xpreip``, ``xprein``, ``xpreqp``, ``xpreqn``)
     - 2 um
     - RF mode
     - gates on the output pins
   * - second-stage pairs (``xampip``, ``xampin``, ``xampqp``, ``xampqn``)
     - 1 um
     - plain
     - carry the signal, but with them in RF mode the offset run stopped at the first or a later strobe (timestep too small, seeds 1 and 2)
   * - StrongARM input pairs and latch pairs
     - 1 um
     - plain
     - carry the decision, but with the input pairs in RF mode the run stopped at the first strobe, and with the latch pairs the transient operating point failed
   * - preamplifier and second-stage tails
     - 2 um
     - plain
     - gate on vbn and a constant current
   * - DAC current sources
     - 2 um
     - plain
     - gate on vbn, drain behind the saturated sign switch, which holds the sum node at a fixed level (0.73 V at tt)
   * - switches, inverters, reset devices and the set-reset latch
     - 0.13 um
     - plain
     - shorter than 1 um

With the four input pairs in RF mode the operating point took about 940 instead of about 830 iterations (about one core-second more), and the receive part took the same number of iterations within 2%. The figures of seed 2 moved by up to 1 mV in the confirming window (offset testbench at tt, same draws, ``offset_late_mv`` 1.78 to 0.80 mV), which is the size of the slow wander described in "Park hold and offset settling". The failures of the NQS model at the strobe belong to the kit's model or to ngspice, and the other pairs stay on the plain model until they are understood.

Offset testbench time
---------------------

The offset testbench now runs 55 ns in receive mode instead of 40 ns, because the confirming window ends 55 ns after park falls. Each run pauses after its operating point and at park fall, so its log splits the CPU time into the operating point, the parked search and receive mode. The figures below are ngspice's analysis time of seeds 1 and 2 at tt (``signoff sim ... --samples 2 -j 2``, extracted mixer_core, the rest schematic). Other simulations shared the machine, and the time per iteration of the same netlist varied by about 15% between runs, so the iteration counts are given as well.

.. list-table::
   :header-rows: 1

   * - Netlist and deck
     - Operating point (s)
     - Parked (s)
     - Receive (s)
     - Receive iterations a ns
     - Whole run (s)
   * - before these changes (commit b4ab245), 40.5 ns of receive mode
     - 47, 48
     - 219, 223 (parked and receive)
     -
     -
     - 266, 270
   * - rf held, 80.5 ns of receive mode
     - 61, 57
     - 26.9, 27.5
     - 411, 427
     - 677, 694
     - 499, 511
   * - optran in 10 ns steps, trim without dump paths, 55.5 ns
     - 6.4, 5.3
     - 21.9, 20.9
     - 274, 280
     - 662, 683
     - 302, 306
   * - star held, 80.5 ns
     - 6.1, 6.1
     - 22.5, 22.5
     - 348, 347
     - 680, 692
     - 376, 376
   * - preamplifier pairs in RF mode, 55.5 ns (the deck as kept)
     - 7.4, 6.9
     - 22.0, 23.4
     - 255, 262
     - 667, 681
     - 284, 292
   * - as kept, but ``reltol=2e-3``
     - 5.7, 4.8
     - 19.8, 18.9
     - 163, 159
     - 468, 472
     - 188, 183

- The operating point came from a transient of 2 us in 1 ns steps with the sources held, which took about 2,000 steps and 5,900 iterations. In 10 ns steps it takes about 60 steps and 850 iterations, and every node of the parked operating point agreed with the 1 ns run within 1 nV. Only the Q set-reset latch of the comparator came up in its other state, which the first strobe overwrites.
- The parked search stands still between events. Its 820 accepted points (3.8 a ns) follow the cal_clk edges, the code steps and the strobes, with the steps growing from about 20 ps after each edge to about 1.8 ns before the next one, so nothing else moves while parked.
- Removing 36 devices from the trim did not change the time per iteration by more than the spread between runs.
- ``reltol=2e-3`` cut the receive part by about 40%, but moved offset_after_mv by 1.9 and 3.2 mV and offset_settle_mv to 7.0 and 5.6 mV, so the deck keeps ``reltol=1e-3``.

A sample therefore takes about 4.7 to 5.5 core-minutes (seeds 1 to 4 below) against the 2 planned, and the 30 samples about 150 core-minutes against the 60 that the budget holds. Receive mode takes about 90% of it at 4.6 to 5.4 s of one core a ns, and the settling of the channel, not the run, sets its length.

The kept deck was run on seeds 1 to 4 at tt (``signoff sim signoff/channel.toml offset --corner tt --samples 4 -j 2``, extracted mixer_core, the rest schematic, 1,219 s of user time for the four runs):

.. list-table::
   :header-rows: 1

   * - Sample
     - offset_before_mv
     - offset_parked_mv
     - offset_after_mv
     - offset_late_mv
     - offset_settle_mv
     - Analysis time (s)
   * - 1
     - 1.19
     - 2.25
     - 17.08
     - 17.23
     - 0.54
     - 281
   * - 2
     - 11.90
     - 1.46
     - 1.71
     - 0.80
     - 0.91
     - 294
   * - 3
     - 4.94
     - 1.92
     - 6.05
     - 6.35
     - 0.43
     - 329
   * - 4
     - 15.96
     - 1.25
     - 11.10
     - 11.30
     - 0.21
     - 327

``offset`` misses on samples 1 and 4, for the switches' length draws described in "Receive-mode offset source". ``offset_settle`` misses on samples 1 and 2 and stands in ``signoff/pending``. The 1 mV wander after 40 ns is the next thing to trace, because it limits both the settling row and the length of the run. A run of seeds 1 and 2 with gear at ``reltol=1e-4`` (the configuration's setting) was stopped in receive mode by the testbench's 15-minute limit, so it is not yet known whether the wander is numerical.

Step control with RF mode
-------------------------

The channel-level testbenches integrate with trap. Trap never damps a mode that is much faster than its step, and the channel charge of an RF-mode device is such a mode once it has been kicked at the first time point (see "Start of a transient in RF mode"). A lone 20u/2u NMOS at tt with its gate at 0.5 V and its drain at 0.6 V (hand deck outside the repository) shows it. Its operating point gives 178.8 uA, and the current that ngspice interpolates at 1, 3, 10 and 20 ns then reads 138.7 uA with a 10 ps time step, 165.1 uA with 5 ps and 178.4 uA with 1 ps, because the unknowns alternate from one time point to the next. With gear, or with trap and ``xmu=0.49``, it reads 178.83 uA at every one of those times. The channel and offset testbenches therefore set ``xmu=0.49``, which mixes a little backward Euler into trap and damps the alternation.

``xmu`` is a change of the integration method, so it was compared with the setting before it on the channel testbench at tt on the circuit before RF mode (commit b4ab245, deck written by ``signoff sim``, run by hand with signoff's ``.spiceinit``). The same runs tried the levers of the simulation-time budget. Each took one core while other work shared the machine, so the CPU time varies by about 15% from run to run.

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU (min)
     - Accepted / rejected points
     - s11_5mhz_db
     - gain_5mhz_db
     - gain_20mhz_rel_db
     - blocker_drop_db
   * - trap, reltol=1e-3, 10 ps maximum step (before)
     - 35.7
     - not printed
     - -10.714
     - 32.045
     - -2.541
     - 0.409
   * - no maximum step (100 ps)
     - 38.7
     - 56,851 / 25,740
     - not read
     - not read
     - not read
     - not read
   * - KLU, operating point in 2 ns steps
     - 36.0
     - 60,879 / 18,258
     - -10.791
     - 32.151
     - -2.659
     - 0.332
   * - xmu=0.49, KLU, operating point in 10 ns steps
     - 34.6
     - 62,094 / 19,792
     - -10.820
     - 32.128
     - -2.588
     - 0.409
   * - trtol=10, xmu=0.49, KLU, 10 ns steps
     - 28.9
     - 54,826 / 9,573
     - -10.835
     - 32.125
     - -2.595
     - 0.424
   * - trtol=14, KLU, 10 ns steps
     - 26.9
     - 53,469 / 6,562
     - -10.813
     - 32.098
     - -2.578
     - 0.346
   * - trtol=14, xmu=0.49, KLU, 10 ns steps
     - 26.7
     - 53,337 / 6,045
     - -10.843
     - 32.123
     - -2.596
     - 0.456

Reflection, power and sideband rejection moved by at most 0.002 dB, 0.04 mW and within the spread that earlier tolerance runs showed (48.8 to 59.1 dB, with the image under 0.4% of the wanted tone). The results are:

- The 10 ps maximum step stays. Without it the steps grew between edges and a third of them were rejected, and the run took longer.
- A 6 ps maximum step took 10% longer over the first 100 ns (17,437 accepted points against 12,444), and Newton tolerances ``vntol=1e-5`` and ``abstol=1e-9`` saved under 1% of the iterations over the first 30 ns.
- A larger ``trtol`` cut the rejected points and about 20% of the time, but moved S11 by 0.12 dB at 10 and 0.13 dB at 14 together with ``xmu``, more than the 0.1 dB allowed, so it was not taken.
- KLU and the shorter operating-point steps alone moved the gain by 0.106 dB and the 20 MHz ratio by 0.118 dB. KLU solves the same equations with another pivot order, so this is the size of the numerical spread of trap at ``reltol=1e-3``, and you should read the channel's dB figures as carrying about 0.1 dB of it. ``xmu=0.49`` then moved no figure by more than 0.07 dB against KLU alone and saves no time. It is taken because it is needed for a correct answer with RF-mode devices.
- KLU factors the matrix in 60% of the time of the default sparse solver (4.8 against 8.1 s in the first 30 ns), about 5% of a run.
- The transient operating point in 2 ns steps instead of 1 ns reached the same node voltages to 1 uV with RF-mode devices and takes about 20 s instead of 42 s. Steps of 10 ns reached them within 0.1 mV on the circuit before RF mode, but failed with the RF-mode devices (transient solution failed at tt), and 5 ns steps passed at tt only, so 2 ns is used.

The driven-bank run of the model (``benches/model/bank.sp``) reads the switch currents from the sources that force every bb node. The RF-mode inversion capacitors leave their operating point at the first time point and push up to 0.77 mA into each bb node, 0.60 mA still between 6 and 8 ns and 15 uA at 20 ns (lone capacitor at tt, gear), so the bank currents of the old 8 ns run changed sign (bank_i0 +257 uA against -321 uA before RF mode). The run now holds the phase generator off and the LO still for 50 ns before the ring starts, and reads the currents 6 ns after that. A 20 ps maximum step reads them within 0.6 uA of a 2 ps step (tt, by hand) in 51 s of CPU instead of 173 s.

The mended core at every corner
-------------------------------

With every block changed together (merged core as m copies of one finger, inversion capacitors and the class A devices in RF mode, rf held in park, star held in receive mode, trim without dump paths), the channel, model and block testbenches were run at all four corners with ``signoff sim`` (schematic blocks with the extracted merged core, commit 3364434 and the same circuits at 7151187). Their failing rows are the pending list of that commit, and the clean-clone run gives the final figures.

- At 4 GHz the retiming chain no longer brings a whole pulse to every switch at slow_cold and slow_hot. ``conduction`` reports no complete gate pulse on any path at slow_cold, ``phase_gen_4g`` misses gate pulses at both slow corners, and the model's driven-bank run stops because a switch gate does not pulse. The same run with every ``rfmode=1`` removed from the core (by hand, slow_cold) gave the same result, so the cause is the outer fringe that the mended merge restored, which slows every gate edge by about a third (19.7 to 26.3 ps rising at tt on one slice). At 3 GHz the pulses still reach the switches at every corner. The channel at slow_cold then reads a gain of 27.66 dB, S11 of -3.98 dB and a sideband rejection of 13.9 dB, and at slow_hot S11 of -6.80 dB and a blocker drop of 1.98 dB.
- The merged view now follows Magic's one-instance-a-finger netlist, which gives every finger the kit's outer fringe term (``cfrw``, 0.2 fF a device divided by ``ng``). A layout that the kit's own LVS reads as one device of ng fingers would carry that term once. Which of the two the silicon follows is not settled here, and the pulse chain must work with the per-finger figure, because the offset and view rows follow the drawn fingers.
- At tt the mended core reads S11 of -9.33 dB, a gain of 31.93 dB, a 20 MHz ratio of -3.29 dB and 41.1 mW (channel testbench, merged view, 29.1 core-minutes on a loaded machine).
- model_gain misses at tt (+1.75 dB) and fast_cold (+1.32 dB), where it read -0.07 and +0.04 dB on the earlier merge. In the model's block runs at tt the overlap conductance of the driven bank fell from 4.45 to 3.33 mS, C_rf rose from 1.35 to 1.74 pF and the LNA pole to fb fell from 33.4 to 30.1 MHz, while the transistor gain below the LO fell from 31.42 to 31.13 dB. The model also takes only the imaginary part of the bank's own admittance, so it leaves out the inversion capacitors' RF-mode loss (55 uS at 5 MHz a node). The cause of the divergence is not settled, and the row stands in the pending list.
- The short testbenches of the core (``mixer_core``, ``core_views``, ``conduction``, ``phase_gen_4g`` and ``phase_gen_3g``) measure within 8 ns of the start, where the RF-mode inversion capacitors' kick at the first time point still moves bb. The switch resistance at tt read 2.469 ohm in ``core_views`` with RF mode against 2.543 ohm in ``mixer_core`` on the same merge without it (one run each). A shortened ``core_views`` run of 3.1 ns found bb at 0.145 to 0.153 V at slow_cold and stopped on its bias check, so that testbench keeps its 5.1 ns.

What a simulated nanosecond costs
---------------------------------

Receive mode sets the CPU time of every channel-level testbench. The channel deck that ``signoff sim`` wrote at tt, cut to 20 ns and run by hand with signoff's ``.spiceinit`` on an otherwise idle machine, took 55.5 s for 2,140 accepted and 203 rejected points and 9,163 Newton iterations, so about 4.3 iterations a point and 107 points a ns. Loading the matrix (device evaluation) took 87% of it, about 5.2 ms an iteration, and ``perf`` put 60% of all samples in the kit's PSP code and the maths library under it. The 10 ps maximum step binds almost everywhere, because the 4 GHz edges of the bench LO, the ring, the retiming gates and the drivers follow one another at every few tens of ps.

The same 20 ns were run with other settings, side by side, and compared by iteration count, since the time of one iteration varies by up to 30% with the load on the machine (eight copies of the same run took 53 to 65 s each, two copies 46 s).

.. list-table:: 20 ns of the channel testbench at tt, Newton iterations
   :header-rows: 1

   * - Setting
     - Iterations
     - Accepted / rejected points
   * - trap, ``reltol=1e-3``, ``xmu=0.49``, 10 ps maximum step (the testbench)
     - 9,163
     - 2,140 / 203
   * - 12.5 ps maximum step
     - 9,807
     - 1,938 / 566
   * - 20 ps maximum step
     - 9,868
     - 1,790 / 670
   * - gear of order 2, 10 ps
     - 14,472
     - 2,855 / 1,092
   * - gear of order 2, 20 ps
     - 14,069
     - 2,619 / 1,166
   * - ``reltol=2e-3``
     - 8,218
     - 2,045 / 79
   * - ``bypass=1``
     - 9,163
     - 2,140 / 203
   * - every ``rfmode=1`` removed
     - 9,062
     - 2,134 / 211

At fast_cold the same 20 ns take 13,026 iterations (2,552 accepted, 786 rejected), 42% more than at tt, because the faster edges need shorter steps. A 7 ps maximum step there saved 3% of the iterations and 5 ps cost 20% more, so fast_cold keeps the common setting. ``bypass`` has no effect on the OSDI devices, and RF mode adds no iterations, only about 11% to the time of each. The maximum step and the integration method are therefore kept, and the time of a run follows from its simulated ns and the number of evaluated devices.

Two tolerances were then run over the whole channel testbench at tt (the channel deck with the comparators left out, described below, run by hand against the same deck at its own setting).

.. list-table:: Channel testbench at tt, 490 ns
   :header-rows: 1

   * - Setting
     - Iterations
     - s11_5mhz_db
     - gain_5mhz_db
     - gain_20mhz_rel_db
     - blocker_drop_db
     - sideband_rejection_db
   * - ``reltol=1e-3`` (the testbench)
     - 245,528
     - -9.3300
     - 31.9331
     - -3.2901
     - 0.5636
     - 50.04
   * - ``reltol=2e-3``
     - 218,088
     - -9.3717
     - 31.9836
     - -3.2914
     - 0.5763
     - 62.13
   * - ``trtol=8``
     - 237,920
     - -9.3763
     - 32.0170
     - -3.3093
     - 0.6612
     - 49.98

``reltol=2e-3`` saves 11% of the iterations and moves the dB figures of the match and gain by at most 0.05 dB, but the sideband rejection by 12 dB, because the image lies under 0.4% of the wanted tone and follows the numerical error. That is outside the 48.8 to 59.1 dB that the earlier tolerance runs spread over, so the setting is not shown harmless and is not taken. ``trtol=8`` saves 3% and moves the blocker drop by 0.098 dB, so it is not taken either. Reflection and power moved by under 0.002 dB and 0.002 mW in both.

Numerical error of the receive-mode offset
------------------------------------------

The offset testbench reads a DC level of a few mV that receive mode builds from the charge of thousands of switch edges, so it is far more sensitive to the integration than the channel's dB figures. Seeds 1 and 2 of the testbench at commit 3b0fda2 (``signoff sim``, extracted merged core, the rest schematic) were run again by hand with other settings. The table gives the I and Q outputs averaged over the reading window (40 to 45 ns after park falls) and the confirming window (50 to 55 ns), and the Newton iterations of the 55 ns of receive mode.

.. list-table:: Seed 1, out_p - out_n in mV, reading then confirming window
   :header-rows: 1

   * - Setting
     - I
     - Q
     - Receive iterations
   * - trap, ``reltol=1e-3``, ``xtrtol=7``, no maximum step (the testbench then)
     - -10.96, -11.24
     - 4.57, 4.37
     - 30,676
   * - ``xtrtol=4``
     - -11.71, -11.40
     - 2.26, 2.42
     - 40,221
   * - ``reltol=2e-3``
     - -11.74, -10.28
     - -7.09, -5.55
     - 23,521
   * - ``reltol=3e-4``
     - -10.77, -10.95
     - 3.73, 3.90
     - 50,679
   * - 10 ps maximum step over the whole run
     - -11.60, -11.56
     - 4.24, 4.26
     - 27,275
   * - trap, ``reltol=1e-4``
     - -10.84, -11.22
     - 3.35, 3.28
     - 75,225
   * - gear, ``reltol=1e-4``
     - -11.27, -11.48
     - 3.43, 3.23
     - 100,614

The two runs at ``reltol=1e-4`` agree within 0.43 mV on I and 0.08 mV on Q. The testbench's setting lay 1.2 mV away from them on Q for seed 1, and for seed 2 it read I at 5.83 and 6.97 mV against 5.08 and 4.87 mV at ``reltol=1e-4`` (Q -8.25 and -7.42 against -9.04 and -8.28 mV). In the first 15 ns after park falls the settings disagree completely: seed 2 swung I to -17.8 mV with the testbench's setting and to +4.8 mV at ``reltol=1e-4``. Much of the slow wander that "Park hold and offset settling" reported is therefore numerical, and not a property of the circuit. A 10 ps maximum step follows the reference through the first 15 ns (seed 2: I 4.81 and Q -21.60 mV at 10 to 15 ns, against 4.77 and -20.02 mV) and ends within about 1 mV of it, with fewer iterations than local error control alone. The reference settings cost 2.5 and 3.3 times the iterations, more than the budget allows for 30 samples, so the offset figures carry an error of up to about 1 mV, a tenth of the offset row's limit. The row offset_settle (0.5 mV) lies below that error.

The offset testbench in two runs
--------------------------------

ngspice applies one maximum step to a whole transient, and a 10 ps step over the parked search costs 51,000 iterations where local error control needs 3,300. The testbench is therefore a command (``scripts/offset_bench.py``) that makes two ngspice runs for every sample:

- ``benches/offset_search.sp`` runs the parked search under cal_logic in d_cosim as before, with the LO static, until park has fallen at 215.4 ns. It prints the start state and writes the outputs and the 14 code lines.
- ``benches/offset_receive.sp`` sets those codes from sources, starts parked at its operating point and lets park fall at 1 ns with the bench LO running from the start, as in the channel testbench and in the chip, where the LO reaches the pins before park falls. It runs 56 ns with the channel testbench's step control and reads the same two windows.

The kit deals its mismatch draws in netlist order, so both runs keep the same devices in the same order, comparators included, and the receive run repeats the sample of the search. Its operating point must repeat the parked outputs that the search left within 1 mV, or the bench fails. In the 30 samples of the clean-clone run at 01e087e the two agreed within 0.01 to 0.16 mV, which is what the search's last step leaves unsettled. The draws are those of the single-run testbench before, so a seed is the same sample as in earlier runs.

A first version moved the comparators and then the trim to the end of the netlist, so that the receive run could leave the comparators out without changing a draw (seeds 1 and 2 took 5,806 and 5,803 iterations for the search and 30,473 and 29,751 for the receive run, against 36,515 for the single run). In the clean-clone run at d8622bb the new device order made the model's recombiner run at fast_cold meet a singular matrix in its DC sweep, so the model rows had no value there (at node ``xtrim.xpreqn``'s NQS gate), with the comparators in and out and with KLU as well, where the old order solves cleanly. The old order therefore stays. The split costs about as many iterations as the single run, and its gain is the accuracy of the 10 ps step and a start that follows the chip.

Comparators left out where the codes hold
-----------------------------------------

In the channel testbench and the model's transient below the LO the codes stand still and cmp_clk is low, so the two StrongARM comparators and their decision latches (46 devices, a tenth of the channel's) only hold a level. They sit behind the second gain stage and load no output. ``circuits/offset_trim.spice`` now wraps each of them in ``.if (trim_comparators == 1)`` and ties cmp_i and cmp_q to vss through 1 Mohm when they are left out. Every testbench that includes the trim sets the parameter: ``benches/receive_rig.sp`` leaves the comparators out, and the offset, trim and model recombiner decks keep them. The preamplifiers and second stages stay in every run, so the outputs see the same gates and the supply the same current.

With the comparators left out, 20 ns of the channel testbench at tt took 57.2 and 57.5 s against 61.2 and 66.2 s with them, two copies of each run side by side with the same iteration count (9,163). The whole channel testbench at tt (``signoff sim``, extracted merged core) read the same figures to the fourth digit as the clean-clone run at 7151187 with the comparators in: S11 -9.3300 dB, reflection -1.3406 dB, gain 31.9331 dB, 20 MHz ratio -3.2901 dB, power 41.1134 mW and blocker drop 0.5636 dB, and a sideband rejection of 50.0399 against 50.0402 dB. The model at tt read s11_lsb_5mhz_db -10.741, gain_lsb_5mhz_db 31.128, gain_lsb_20mhz_rel_db -3.5595 and gain_error_db 1.746, as before, and its transient took 28,094 accepted points and 131,172 iterations against 28,094 and 131,288.

Tolerances, Newton limit and a later park
-----------------------------------------

Three more levers were measured on the decks that ``signoff`` wrote in the clean-clone run at 8172c1a, run by hand with its ``.spiceinit`` (merged view of the extracted core, schematic blocks). None of them is taken.

The channel deck at tt, cut to 20 ns, was run with looser Newton tolerances and with a higher Newton limit for a time point. The counts include the 2 us transient operating point. ``itl4`` changed nothing at all, at tt or at fast_cold, so every rejected point comes from the truncation error and none from a Newton failure. The tolerances save at most 2.7%, which lies inside the spread of one run's CPU time with the load on the host, and they were not taken.

.. list-table:: 20 ns of the channel testbench, Newton iterations
   :header-rows: 1

   * - Setting
     - tt
     - fast_cold
   * - the testbench's own (trap, ``reltol=1e-3``, ``xmu=0.49``, 10 ps)
     - 11,564
     - 15,408
   * - ``abstol=1e-9``
     - 11,406
     -
   * - ``vntol=1e-5``
     - 11,460
     -
   * - ``abstol=1e-9 vntol=1e-5``
     - 11,257
     -
   * - ``itl4=20``
     - 11,564
     - 15,408
   * - ``itl4=40``
     - 11,564
     -

The offset's receive run starts with the RF-mode kick at its first time point while park falls 1 ns later, so the kick and the start of receive mode settle together ("Start of a transient in RF mode"). Sample 1 of the same run was therefore run again with park falling at 25 ns instead, the LO running from the start and the same step control. The 25 parked ns cost about 7,700 iterations, about 310 a ns against about 535 a ns in receive mode, because the 10 ps step binds in park as well and every device is evaluated at every point. After park falls the differential outputs swing by up to 12 mV within 15 ns and then settle with a time constant of about 7 ns, the baseband pole of a channel about 20 MHz wide, with a slower tail on Q. The table gives the window means in mV.

.. list-table:: Sample 1 at tt, out_p - out_n in mV, by time after park falls
   :header-rows: 1

   * - Window after park falls
     - I, park at 1 ns
     - Q, park at 1 ns
     - I, park at 25 ns
     - Q, park at 25 ns
   * - 30 to 35 ns
     -
     -
     - -9.06
     - 7.60
   * - 40 to 45 ns (reading window)
     - -11.06
     - 4.22
     - -11.35
     - 5.53
   * - 50 to 55 ns (confirming window)
     - -11.19
     - 3.72
     - -11.71
     - 4.67

A settled parked start does not settle receive mode sooner. Its confirming window moved Q by 0.86 mV against 0.50 mV with park at 1 ns, so the reading window cannot move earlier, and the parked prefix would add cost. The receive run keeps park at 1 ns.

With these runs, the levers that the testbenches themselves hold are used up. A simulated ns of receive mode costs what the evaluated devices cost at about 4.3 Newton iterations a point and 100 points a ns, and the windows are set by the figure definitions and by the channel's own settling. Fitting 240 core-minutes once the slow corners pulse again needs fewer evaluated devices in the design itself, for example the eight per-path bias chains of the LNA and the bank's inversion capacitors.

Match across the band, hand calculation
---------------------------------------

The rows s11_10mhz and s11_10mhz_lsb ask for S11 of at most -10 dB at +/-10 MHz at every corner, with the 20 MHz ratio held within -4 to -2 dB on both sides. A first look comes from the hand calculation (``scripts/hand_calc.py``, its ``channel()`` function swept over Rf, Rx and the LNA pole by a scratch script, not committed). It takes gapped pulses (no overlap loss), C_rf of 1.73 pF, the 15.6 pF of cmim a path, 23 pF of LNA input gate in place of the inversion capacitor, A0 of 7, an output pole of 150 MHz and the corner factors of the script (rppd and cmim 10% either way, gate oxide 4% the other way, Rsw 3.0 to 7.5 ohm). Each line below is the best worst case found over the four corners and both sidebands of S11 at 5 and 10 MHz. These are hand-model figures, not simulations.

.. list-table:: Hand calculation, worst corner and sideband
   :header-rows: 1

   * - Freedom
     - Worst S11 at 5 and 10 MHz (dB)
     - Lowest gain at 5 MHz (dB)
     - Rf, Rx, pole
   * - Rf, Rx, pole, one setting for every corner
     - -8.3
     - 29.5
     - 2.5 kohm, 5.5 kohm, 20 MHz
   * - the same, A0 from 6.5 to 8 and 15 to 30 pF of gate also free
     - -9.1
     - 27.9
     - 2.0 kohm, 4.0 kohm, 20 MHz
   * - Rf, Rx, pole, and one setting a corner of a Cbb trim over +/-15% in 5% steps
     - -11.1
     - 28.8
     - 2.25 kohm, 4.5 kohm, 18 MHz
   * - the same with a recombiner gain of 2.2 instead of 1.6
     - -11.1
     - 31.6
     - 2.25 kohm, 4.5 kohm, 18 MHz

At any single corner S11 of -12.3 to -13.2 dB at 5 and 10 MHz is reachable with the 20 MHz ratio held (Rf 2.0 to 2.5 kohm, Rx 3 to 5 kohm, pole 18 MHz). What the fixed design cannot hold is the spread, because rppd and cmim move Rf, Rx, the pole and Cbb by 10% together. A trim of Cbb (the fallback of architecture, "Matching, gain and bandwidth", set once by cal_logic from a replica rppd and cmim) restores the margin, at a lower Rf (Rin near 280 ohm instead of 490 ohm) and a stronger pole cancellation, with the gain taken back in the recombiner. The noise and the blocker drop of that choice have not been run.

Match across the channel
------------------------

The channel testbench prints S11 at +20 MHz (``s11_20mhz_db``) and the model testbench's transient below the LO prints S11 at -20 MHz (``s11_lsb_20mhz_db``). Both come from the 20 MHz tones that the testbenches already drive and follow the definition of ``s11_5mhz_db``. The model prints S11 at +/-10 and +/-20 MHz from ``model_sweep``, and the model testbench prints the model's figures at -10 and -20 MHz beside the transistor ones. Rf, Rx and the LNA pole are to be chosen on these model figures for S11 of at most -10 dB at +/-10 MHz at every corner, with the 20 MHz ratio held.

The rows ``s11_10mhz`` (``channel.s11_10mhz_db``) and ``s11_10mhz_lsb`` (``model.s11_lsb_10mhz_db``) are in ``signoff/channel.toml`` with the specification's in-band limit of -10 dB. Their figures come from tones at +/-10 MHz that run 20 dB below the others (see below).

``scripts/channel_post.py`` now fails when the source EMF at a tone it reads is under 0.3 mV. Without that check a missing tone gave no error: the ratio of two empty DFT bins read as an impedance, and the table of the transient below the LO, which has no -10 MHz tone, gave Z = -50.3 ohm and "S11" of +46.7 dB at 0.990 GHz.

Tones at +/-10 MHz
~~~~~~~~~~~~~~~~~~

A -40 dBm tone at +10 MHz was added to the channel transient and one at -10 MHz to the model testbench's transient. The 200 ns windows hold whole cycles of 10 MHz, so no simulated time was added. Each testbench was then run at tt without and with the tone (schematic blocks, extracted merged mixer_core). The runs without the tone are ``signoff sim signoff/channel.toml channel --corner tt --out build/before_channel_tt`` and the same with ``model`` and ``build/before_model_tt``, at c1ce34d. The runs with the tone are ``--out build/after_channel_tt`` at 0ab2826 and ``--out build/after2_model_tt`` at 0ab2826 (a first model run at 13c8064 had loaded the earlier ``channel_post`` and printed no ``s11_lsb_10mhz_db``, and its other figures are the same as the second run's). The +20 MHz and -20 MHz figures of the runs without the tone come from their saved tables through the present ``channel_post``.

.. list-table:: Channel testbench at tt
   :header-rows: 1

   * - Figure
     - Without the +10 MHz tone
     - With it
     - Move
   * - s11_5mhz_db
     - -9.3300
     - -9.3475
     - -0.0175
   * - s11_10mhz_db
     -
     - -6.6649
     -
   * - s11_20mhz_db
     - -3.2893
     - -3.2867
     - +0.0026
   * - reflection_200mhz_db
     - -1.3406
     - -1.3401
     - +0.0005
   * - gain_5mhz_db
     - 31.9331
     - 31.8440
     - -0.0891
   * - gain_20mhz_rel_db
     - -3.2901
     - -3.3063
     - -0.0162
   * - sideband_rejection_db
     - 50.0399
     - 43.9651
     - -6.0748
   * - power_mw
     - 41.1134
     - 41.1112
     - -0.0022 mW
   * - blocker_drop_db
     - 0.5636
     - 0.6185
     - +0.0549
   * - start_vbn_v, end_vbn_v
     - 0.453663, 0.453536
     - 0.453663, 0.453639
     -
   * - Newton iterations
     - 245,528
     - 245,235
     -

.. list-table:: Model testbench at tt
   :header-rows: 1

   * - Figure
     - Without the -10 MHz tone
     - With it
     - Move
   * - s11_lsb_5mhz_db
     - -10.7409
     - -10.6697
     - +0.0712
   * - s11_lsb_10mhz_db
     -
     - -9.3222
     -
   * - s11_lsb_20mhz_db
     - -6.6205
     - -6.6157
     - +0.0048
   * - gain_lsb_5mhz_db
     - 31.1279
     - 31.0638
     - -0.0641
   * - gain_lsb_20mhz_rel_db
     - -3.5595
     - -3.5700
     - -0.0105
   * - sideband_rejection_lsb_db
     - 44.3617
     - 46.7236
     - +2.3619
   * - model_gain_lsb_5mhz_db
     - 32.8739
     - 32.8739
     - 0
   * - gain_error_db
     - 1.7460
     - 1.8101
     - +0.0641
   * - nf_db
     - 8.3951
     - 8.3951
     - 0
   * - start_vbn_v
     - 0.453663
     - 0.453663
     -
   * - Newton iterations of the transient
     - 131,172
     - 130,953
     -

The block figures of both model runs are the same to the printed digits (bb DC 0.169426 V, A0 7.31896 to fb and 8.94944 to x, poles 30.1086 and 33.7184 MHz, Rin 499.662 ohm, Rf 4156.67 ohm, Rx 6184.63 ohm, C_lna 5.70274 pF, Cbb 41.1087 pF, C_rf 1.73937 pF, Rsw 3.29809 ohm, bank 3.33069 + j1.17147 mS, Grec 1.59442, weight ratio 0.684096, output pole 114.397 MHz, LNA noise 12.9217 pA/sqrt(Hz), recombiner noise 16.1915 nV/sqrt(Hz), rppd noise 1.00008 of 4kTR).

The gain at 5 MHz, the sideband rejection and the blocker drop above the LO, and the gain, S11 and sideband rejection at -5 MHz, moved by more than 0.05 dB. The second harmonic of 5 MHz is not the cause. It has the phase order of the second LO harmonic, so the differential pairs (k, k + 4) cancel it and the bank does not return it to rf near the LO. The moves come from the channel's third-order terms, mostly in the recombiner pairs, which the four tones now drive harder:

- The product at f(+10) + f(+5) - f(+20) lies at -5 MHz with the phase order of a tone below the LO, so it falls in the image bin. Its twin f(+20) + f(+5) - f(+10) at +15 MHz read 2.11 mV in I + jQ with the tone against 0.36 mV without it (-41.4 dBc of the 248 mV wanted tone), and the image bin changed by 1.41 mV. Below the LO the twin at -15 MHz read 1.87 mV against 0.17 mV.
- The tone cross-modulates the others. The model's cubic fits of the recombiner pair (rec_a3 / rec_a1 = -2.74 /V2 at about 45 mV of pair input a tone) give a drop of about 0.07 dB at 5 MHz. The transistors lost 0.089 dB at 5 MHz and 0.064 dB at 20 MHz above the LO.
- The transient below the LO was run by hand once more with the -10 MHz tone at -60 dBm (the run.sp, cells and ``.spiceinit`` of the model run, 131,133 iterations). The gain at -5 MHz then read 31.1289 dB (+0.0010 against no tone), the 20 MHz ratio -3.5603 dB, S11 at -5 MHz -10.7254 dB (+0.0155) and the -15 MHz twin 0.20 mV. The moves therefore scale with the tone's power, and only about 0.015 dB of the S11 move is numerical.

The moves are physical. They change figures that the specification takes from tones at 5 and 20 MHz only, and the sideband rejection then reads a third-order product as well as the quadrature error, so at -40 dBm the +/-10 MHz tones were taken out of both testbenches again. The channel at tt read S11 of -6.66 dB at +10 MHz and -9.32 dB at -10 MHz with them.

With the tones out, and before they returned at -60 dBm, both testbenches were run at tt once more at 168c8af (``--out build/final_channel_tt`` and ``--out build/final_model_tt``). They read every figure of the runs without the tone to the printed digits, with the same iteration counts (245,528 and 131,172), and added ``s11_20mhz_db`` = -3.2893 dB and ``s11_lsb_20mhz_db`` = -6.6205 dB. The rows ``s11_10mhz`` and ``s11_10mhz_lsb`` read as not measured there.

Band-edge tones at -60 dBm
~~~~~~~~~~~~~~~~~~~~~~~~~~

S11 is a small-signal figure, so the +/-10 MHz tones now run at -60 dBm (0.63 mV of EMF) while the others stay at -40 dBm. The third-order product in the image bin and the cross-modulation then fall by 20 dB and 40 dB. Both testbenches were run at all corners with the channel transient and at tt and fast_cold with the model testbench (``signoff sim``, schematic blocks, extracted merged core, circuits of c1ce34d), side by side on an otherwise busy machine. The reference figures are the clean-clone run at 8172c1a and, at tt, the runs without the tone above.

.. list-table:: Channel testbench with the +10 MHz tone at -60 dBm (reference in brackets)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - s11_5mhz_db
     - -9.3272 (-9.3300)
     - -3.9812 (-3.9814)
     - -6.7899 (-6.7959)
     - -9.3725 (-9.3643)
   * - s11_10mhz_db
     - -6.9253
     - -3.7885
     - -4.0398
     - -7.0118
   * - s11_20mhz_db
     - -3.2936
     - -5.0125
     - -3.1720
     - -3.3722
   * - reflection_200mhz_db
     - -1.3405 (-1.3406)
     - -8.2200 (-8.2201)
     - -3.4480 (-3.4480)
     - -1.2083 (-1.2077)
   * - gain_5mhz_db
     - 31.933 (31.933)
     - 27.628 (27.663)
     - 31.965 (31.969)
     - 32.211 (32.201)
   * - gain_20mhz_rel_db
     - -3.2934 (-3.2901)
     - -6.6984 (-6.7360)
     - -5.9088 (-5.9116)
     - -2.6541 (-2.6473)
   * - sideband_rejection_db
     - 50.18 (50.04)
     - 13.80 (13.87)
     - 26.86 (27.04)
     - 48.85 (49.08)
   * - power_mw
     - 41.113 (41.113)
     - 25.471
     - 29.223
     - 49.861
   * - blocker_drop_db
     - 0.5757 (0.5636)
     - 7.325 (7.328)
     - 2.0388 (1.9814)
     - 0.8767 (0.8775)

.. list-table:: Model testbench with the -10 MHz tone at -60 dBm (reference in brackets)
   :header-rows: 1

   * - Figure
     - tt
     - fast_cold
   * - s11_lsb_5mhz_db
     - -10.7254 (-10.7409)
     - -9.7664 (-9.7612)
   * - s11_lsb_10mhz_db
     - -9.1108
     - -8.6518
   * - s11_lsb_20mhz_db
     - -6.6248
     - -6.3174
   * - gain_lsb_5mhz_db
     - 31.1289 (31.1279)
     - 31.3348 (31.3272)
   * - gain_lsb_20mhz_rel_db
     - -3.5603 (-3.5595)
     - -3.2080 (-3.2036)
   * - sideband_rejection_lsb_db
     - 46.04 (44.36)
     - 48.16 (49.41)
   * - gain_error_db
     - 1.7450 (1.7460)
     - 1.3143 (1.3219)

At tt every dB figure of the match, gain, reflection and blocker moved by at most 0.016 dB. The sideband rejection moved by +0.14 dB above the LO and +1.7 dB below it (-1.3 dB below it at fast_cold), which is more than 0.05 dB, and it is the one figure that reads a residue of 0.3% of the wanted tone, whose spread with the integration settings is larger still ("What a simulated nanosecond costs"). At the other corners the moves stay within 0.06 dB, except the sideband rejection at slow_cold and fast_cold (0.07 and 0.23 dB) and the gain and 20 MHz ratio at slow_cold (0.035 and 0.038 dB), and no row changed between met and missed. S11 at +10 MHz read -6.93 dB at -60 dBm against -6.66 dB at -40 dBm at tt, and at -10 MHz -9.11 against -9.32 dB, so the level of the tone moves the reading by about 0.2 to 0.3 dB. Both rows miss at every corner where they have a value: the present Rf, Rx and LNA pole were not chosen for the channel edges ("Match across the band, hand calculation").

Model match at the channel edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/channel.toml model_sweep --corner tt --out build/sweep_tt`` and the same at fast_cold (``build/sweep_fast_cold``), at 0ab2826, model on the block runs of the corner. The slow corners were not run, because the model's driven-bank run stops there while the core's pulses fail at 4 GHz. The transistor figures at tt are from the runs above, the +/-10 MHz ones with the tones in.

.. list-table:: S11 (dB)
   :header-rows: 1

   * - Offset
     - Model, tt
     - Model, fast_cold
     - Transistors, tt
   * - +5 MHz
     - -11.50
     - -13.18
     - -9.33
   * - -5 MHz
     - -14.67
     - -11.24
     - -10.74
   * - +10 MHz
     - -6.86
     - -8.60
     - -6.66
   * - -10 MHz
     - -10.11
     - -8.46
     - -9.32
   * - +20 MHz
     - -2.78
     - -3.35
     - -3.29
   * - -20 MHz
     - -5.36
     - -4.93
     - -6.62

The model misses -10 dB at +10 MHz at both corners and at -10 MHz at fast_cold, so the present Rf, Rx and LNA pole do not hold the channel edges. Note that the model reads 2.2 to 3.9 dB better than the transistors at +/-5 MHz at tt, while it agreed within 0.5 dB before the mended core (see "Real-number model"). Its gain reads 1.75 dB high as well (gain_error_db), so the model's node admittance must be brought back to the transistors before Rf, Rx and the pole are chosen on it.

Noise parts of the model
~~~~~~~~~~~~~~~~~~~~~~~~

The model testbench prints the noise factor at 5 MHz (``nf_factor``) beside ``nf_db``, and its parts, each relative to the source: ``nf_switch_part`` (Rsw), ``nf_folding_part`` (Rsh), ``nf_lna_part`` (the LNA's noise current at bb), ``nf_overlap_part`` (the thermal current of the overlap conductance) and ``nf_recombiner_part`` (recombiner and trim). The testbench fails unless 1 plus the parts gives the factor within 1e-5 and the factor gives ``nf_db``. The overlap part was included in the LNA term before, so ``nf_db`` did not change.

.. list-table:: Noise parts at 5 MHz (model, ``model_sweep`` runs above)
   :header-rows: 1

   * - Part
     - tt
     - fast_cold
   * - switch resistance
     - 0.0889
     - 0.0527
   * - harmonic folding
     - 0.0586
     - 0.0448
   * - LNA
     - 4.9969
     - 3.5115
   * - overlap loss
     - 0.4697
     - 0.4103
   * - recombiner and trim
     - 0.2964
     - 0.2273
   * - noise factor
     - 6.9105
     - 5.2467
   * - nf_db (estimate)
     - 8.3951
     - 7.1989

The switch part exceeds (T/T0) Rsw/Rs (0.068 at tt) because C_rf shunts the source at the pin but not Rsw.

Recombiner gain at 85 C
-----------------------

Hot with typical or fast MOS the channel gain fell under 30 dB. Nothing had run the channel there: the four signed-off corners are hot only with slow MOS, whose threshold keeps the LNA output x at 0.586 V, and the crossed corners ran block testbenches only. ``extra/hot.toml`` (``make hot``, outside CI) now runs the channel testbench, the model's block runs and the ``lna`` testbench at three hot corners: typical MOS at 1.2 V (typical_hot), fast MOS at 1.32 V (fast_hot_high) and fast MOS at 1.08 V (fast_hot_low), all at 85 C, the fast ones with fast passives.

Cause
~~~~~

x sits one follower Vgs above bb, and bb is the Vgs of the long input device at its mirrored current, so x falls with temperature and with fast MOS: 0.740 V with slow MOS at 1.08 V and -40 C, 0.578 V at tt, 0.502 V at tt and 85 C, 0.415 V with fast MOS at 1.08 V and 85 C. The recombiner's inputs (42u/0.3u, 285 uA) ran in moderate inversion, so their sources sat near bb, and the tail sinks (60u/2u on vbn, at the density of the bias unit) needed about 0.25 V of drain to hold their current. The tails carried 85% of their saturated current at tt, 27 C (source 0.167 V), 68% at tt, 85 C (0.135 V) and 58% with fast MOS at 1.08 V, 85 C (0.108 V), against a copy with ideal headroom. The transconductors' gm fell with the current.

The table gives the recombiner's weight-1 gain from an AC run of the recombiner with its trim (codes at 0), the 1 pF and 10 kohm loads, all eight x inputs held at the x DC of one LNA path of the same corner and x0 driven (scratch deck, run by hand, not committed; schematic). With ideal tail headroom the earlier recombiner gave 1.48 to 1.68 at all ten corners.

.. list-table:: Recombiner weight-1 gain at 1 MHz, x at the LNA's own DC (schematic, scratch AC run)
   :header-rows: 1

   * - MOS, vdd, temperature
     - x DC (V)
     - earlier recombiner
     - mended recombiner
   * - tt, 1.2 V, 27 C
     - 0.578
     - 1.594
     - 1.605
   * - tt, 1.2 V, 85 C
     - 0.502
     - 1.233
     - 1.551
   * - tt, 1.08 V, 85 C
     - 0.499
     - 1.206
     - 1.464
   * - ff, 1.32 V, 85 C
     - 0.418
     - 0.928
     - 1.667
   * - ff, 1.08 V, 85 C
     - 0.415
     - 0.902
     - 1.489
   * - ss, 1.08 V, 85 C
     - 0.587
     - 1.433
     - 1.443
   * - ss, 1.08 V, -40 C
     - 0.740
     - 1.556
     - 1.601
   * - ss, 1.32 V, -40 C
     - 0.735
     - 1.622
     - 1.741
   * - ff, 1.08 V, -40 C
     - 0.576
     - 1.576
     - 1.634
   * - ff, 1.32 V, -40 C
     - 0.570
     - 1.631
     - 1.768

Fix
~~~

The fix is in the recombiner, with the structure of the specification: unit transconductors in a 1 to 1/sqrt(2) ratio with split-source degeneration. The LNA only gives up part of its gate capacitance on x for the recombiner's larger load (last item).

- The inputs are three times as wide, 21 and 15 units of 6u/0.3u. In weak inversion their Vgs is 40 to 50 mV lower, and the sources sit that much higher: 0.149 V at worst (fast MOS, 1.08 V, 85 C) against 0.108 V.
- The tails run at about a quarter of the density (200u/2u and 140u/2u, ten-micron fingers in the 20 to 14 ratio) on vbt, which a local diode of three tail fingers sets from a copy of the bleed reference current. They carry 90% of their mirrored current at the worst corner and 96% at tt, 27 C. The 1/sqrt(2) pair now carries 0.70 of the weight-1 current, against 0.665 before, since all tails share one finger width.
- The degeneration resistors are about 11% longer (4.0u and 5.75u against 3.6u and 5.2u), which brings the gain at tt back to that of the earlier recombiner, 1.605 against 1.594. With the wider inputs alone it read 1.682, and the output offset rose with the gain (see "Offset" below).
- The wider inputs load x with more Miller capacitance. With all eight x inputs driven in the pattern of a tone above the LO at 5 MHz, the gates put 316 fF on each even x and 381 fF on each odd x at tt, against 124 and 155 fF before (the same pattern for a tone below the LO gives the same figures). A first channel run with the LNA's xmcx cut from 11u to 9u/5u read the 20 MHz ratio 0.25 dB lower at tt (-3.54 against -3.29 dB). xmcx is now 7.2u/5u, about 230 fF less than before. The block testbenches that stand in for the recombiner load on x (``lna``, ``lna_bank``, ``stability`` and the model's LNA runs) now carry the measured load, 390 fF with the wire (356 and 421 fF in ``stability``), where they had 60 and 100 fF, less than the earlier recombiner's own load of about 180 fF.

Even and odd x carry unequal loads, as before, but that leaves I and Q in quadrature: with a pole H_e on the even paths and H_o on the odd ones, I = 2(H_e + H_o) and Q = 2j(H_e + H_o) for a tone above the LO.

Results
~~~~~~~

Channel testbench, schematic blocks and the merged view of the extracted core, by ``signoff sim signoff/channel.toml channel`` and ``signoff sim extra/hot.toml channel`` on the mended circuits. The earlier figures are those of the clean-clone run at 7efcfa6 and, at 85 C, of the same hot testbench on the earlier recombiner. The clean-clone run at 2ff1498 gave the same figures at the four signed-off corners.

.. list-table:: Channel figures, earlier recombiner and mended (schematic, extracted mixer_core)
   :header-rows: 1

   * - Corner
     - gain (dB)
     - gain_20mhz (dB)
     - s11_inband (dB)
     - s11_10mhz (dB)
     - function (dB)
     - blocker_drop (dB)
   * - tt
     - 31.93, 32.12
     - -3.29, -3.32
     - -9.33, -9.31
     - -6.93, -6.86
     - 50.2, 48.1
     - 0.58, 0.50
   * - slow_cold
     - 27.63, 27.95
     - -6.70, -6.68
     - -3.98, -3.98
     - -3.79, -3.81
     - 13.8, 14.0
     - 7.33, 7.60
   * - slow_hot
     - 31.96, 31.99
     - -5.91, -5.91
     - -6.79, -6.79
     - -4.04, -4.00
     - 26.9, 26.0
     - 2.04, 1.89
   * - fast_cold
     - 32.21, 33.03
     - -2.65, -2.73
     - -9.37, -9.36
     - -7.01, -7.03
     - 48.8, 47.2
     - 0.88, 0.92
   * - typical_hot
     - 29.46, 31.55
     - -3.26, -3.37
     - -9.09, -9.08
     - -6.50, -6.51
     - 51.2, 46.1
     - 0.62, 0.38
   * - fast_hot_low
     - 26.90, 31.28
     - -3.37, -3.51
     - -9.47, -9.49
     - -6.38, -6.36
     - 51.3, 52.1
     - 0.76, 0.72

- The gain holds 30 dB at every corner where the switches all pulse, hot or cold, with 1.3 dB to spare at worst (fast_hot_low). At slow_cold part of the switches get no pulse at 4 GHz, as before, and the gain stays under 30 dB there.
- The in-band S11 moved by at most 0.02 dB and S11 at +10 MHz by at most 0.07 dB, both inside the channel's numerical spread of about 0.1 dB, and the 20 MHz ratio by at most 0.14 dB.
- blocker_drop, already missed at slow_cold, grew there from 7.33 to 7.60 dB. The gain under the blocker is about 20.3 dB in both, so only the gain without the blocker rose.
- The sideband rejection fell by up to 5.1 dB (typical_hot) and keeps 1.0 dB above its limit at slow_hot, where the missing pulses set it.
- The model's noise estimate at tt is 8.39 dB against 8.40, its recombiner part 0.29 against 0.30 (``signoff sim signoff/channel.toml model --corner tt``). The weak-inversion tails add noise current at the sources, and the wider inputs take about as much off the recombiner's input-referred noise.
- The model's block runs give a recombiner gain of 1.54 at typical_hot, 1.65 at fast_hot_high and 1.49 at fast_hot_low, and model gains of 32.89, 32.57 and 31.83 dB (``signoff sim extra/hot.toml model_sweep``), against 31.71, 29.08 and 28.99 dB before. The 1/sqrt(2) weight from the block runs is 0.707 at tt, against 0.684 before.

At fast_hot_high the channel testbench first stopped at its start check, because the parked ring left rail r1 at 0.306 V. That is mended in phase_gen ("Parked ring with fast MOS at 85 C" below), and the channel then gives 32.17 dB there.

Offset
~~~~~~

The offset testbench at tt, 30 samples (``signoff sim signoff/channel.toml offset --corner tt --samples 30``, schematic blocks, merged core). The earlier column is the same testbench at 10bb861, run again here; it gave the figures of the clean-clone run at 7efcfa6. The mended column is the same as the clean-clone run at 2ff1498.

.. list-table:: Offset over 30 samples at tt, mV
   :header-rows: 1

   * - Figure
     - earlier recombiner
     - wider inputs alone (Grec 1.68)
     - mended (Grec 1.60)
   * - offset, worst sample
     - 33.75
     - 37.42
     - 35.41
   * - samples above 10 mV
     - 18
     - 21
     - 21
   * - mean over the samples
     - 13.13
     - 14.39
     - 13.59
   * - offset_settle, worst sample
     - 2.27
     - 2.24
     - 2.13
   * - samples above 0.5 mV
     - 21
     - 24
     - 24

The offset row was already missed, and the miss grew. The receive-mode offset is the parked residual of the search, up to one LSB of either sign, plus the shift that receive mode brings, which the switches' draws set and the channel's gain carries to the outputs. The recombiner's new devices draw their own mismatch, which moves the parked offset before the search (9.2 against 5.7 mV on sample 11) and with it the codes and the residual of every sample. Sample by sample the mended figures lie between 0.69 and 1.71 times the earlier ones. The wider inputs alone raised the gain at tt by 5.5% and the mean offset by 9.6%; with the gain brought back the mean lies 3.5% above the earlier one. On sample 11 with the recombiner's mismatch switched off (``mm_ok=0`` on its devices, run by hand) both recombiners find the same codes, and the mended one reads 38.75 against 37.50 mV, 3.3% more, which its 0.7% of weight-1 gain does not explain. The 1/sqrt(2) weight rose by 3.4% (0.684 to 0.707 in the block runs at tt), now that all tails share one finger width, and that would account for it if the receive-mode shift of that sample sits mostly on the odd paths; this was not checked path by path. A correct weight thus carries the odd paths' share of the shift at its full size.

The offset search stopped once on the wider inputs: at tt, sample 30, trap took a too-small step where the Q comparator resolved near its metastable point, 178 ns into the search. The search now runs with gear at the same ``reltol``. Over samples 1 to 29 gear found the same codes as trap on 28, and on sample 22 other codes. A search costs about 20 s of one core either way.

The three devices that mend the parked ring (next section) sit in phase_gen, the first block in netlist order, so every later device draws other numbers for the same seed. On the plain statistics the same testbench then read 30.90 mV at worst with 17 samples above 10 mV and a mean of 13.21 mV, although no device that carries the offset changed (``signoff sim signoff/channel.toml offset --corner tt --samples 30`` on the tree of commit 78b00b8, run by hand). A fixed-seed worst case over 30 samples therefore moves by several mV with each redraw, and the 35.41 against 33.75 mV above is within that spread. The offset testbench now gives merged devices the statistics of their drawn fingers ("Offset with the mismatch of drawn fingers").

Parked ring with fast MOS at 85 C
---------------------------------

In park both LO buffer inputs are held low, so ck and ckb are both high and every latch of the ring holds its high nodes through its keepers alone. Park pulls q0 low, which leaves latch 0/4 low on both sides, and pulls q1 low to keep latch 1/5 off its metastable point. Both data PMOS of latch 1/5 then conduct (gates q0 and q4 low), and they join q5 to the parked q1 through the shared clock node u1. q5 is held only by its 0.8u keeper, so it settles where the keeper's current passes that path, at a diode level above q1. The rail buffer of r1 is skewed high, and it read that level as low at most corners, but with fast MOS at 1.32 V and 85 C q5 sat at 0.74 V and r1 at 0.306 V, over the start check's fifth of the supply.

The operating points of phase_gen alone (LO inputs at 0 V, park high, run by hand at tt, ff and ss, 1.08 and 1.32 V, -40 and 85 C) give:

.. list-table:: Parked latch 1/5 and rail r1, worst over the twelve corners (schematic, operating point)
   :header-rows: 1

   * - Circuit
     - q5 lowest (V)
     - r1 highest (V)
     - q1 highest (V)
   * - keeper alone
     - 0.640
     - 0.306
     - 0.064
   * - q5 keeper 2.4u
     - 0.733
     - 0.051
     - 0.137
   * - park-gated 2.4u pull-up on q5
     - 0.782
     - 0.024
     - 0.195

A stronger q5 keeper (2.4u, as on q4) would work in park, but it fights the falling edge of q5 in every LO cycle, and with it the ``phase_gen_4g`` testbench at slow_cold reported the window of path 7 as not two slots long. The fix is therefore a 2.4u PMOS on q5 gated by park through a minimum inverter, which is off while the ring runs. Park holds q5 against the path, so the two halves still fight, and phase_gen draws 0.13 to 0.20 mA more in park (3.35 mA at tt, 1.2 V, 27 C).

``signoff sim signoff/channel.toml phase_gen_4g phase_gen_3g`` on the mended phase_gen moved every timing figure by under 0.2 ps at tt and fast_cold and at every corner at 3 GHz, and ``parked_gates`` is unchanged. At slow_hot the 4 GHz run now finds every pulse, 13 ps wide (setup 39.3 ps, overlap -19.6 ps), where it found pulses 4 and 5 missing before. The pulses at 4 GHz are at the edge of survival there, and why a 2.5 fF drain on q5 tips them was not traced. At slow_cold the 4 GHz pulses are still missing.

The channel testbench at the hot corners (``signoff sim extra/hot.toml channel --corner NAME`` on the tree of commit 78b00b8, schematic blocks and the merged core) now starts parked with r1 under 25 mV at all three:

.. list-table:: Channel at 85 C on the mended ring (schematic, extracted mixer_core)
   :header-rows: 1

   * - Corner
     - gain (dB)
     - gain_20mhz (dB)
     - s11_inband (dB)
     - s11_10mhz (dB)
     - function (dB)
     - blocker_drop (dB)
     - start_rail1 (V)
   * - typical_hot
     - 31.57
     - -3.38
     - -9.07
     - -6.38
     - 49.4
     - 0.09
     - 0.004
   * - fast_hot_high
     - 32.17
     - -2.89
     - -8.92
     - -6.65
     - 55.1
     - 0.47
     - 0.024
   * - fast_hot_low
     - 31.28
     - -3.51
     - -9.48
     - -6.36
     - 52.1
     - 0.72
     - 0.007

Offset with the mismatch of drawn fingers
-----------------------------------------

The kit draws one gate-length error (2 nm) and one width error (4 nm) for each device instance, whatever its fingers and copies, while its threshold and mobility draws scale with 1/sqrt(m w l). The merged core writes each switch as 50 copies of one finger, so the whole switch took one length error, about seven times that of its drawn gates, and the same held for every merged NAND3 gate and driver. ``scripts/finger_stats.py`` now writes, into each run folder of the offset testbench, a copy of the kit's model folder in which only the width and length sigmas of the low-voltage MOS change, to sigma sqrt(ng/m) on the width of one copy and sigma/sqrt(ng m) on the length. Every other file is a link to the kit's own. A device of one finger and one copy, as in the per-finger view, keeps the kit's draws, and the multi-finger devices of the schematic blocks take the statistics of their fingers as well.

The first offset run on the copy gave the plain statistics. Its header includes the kit's bond pad file after the MOS library, and ngspice then took the relative includes inside the copied library from the kit's folder, so the kit's own mismatch file was read. The copy now writes every include as an absolute path. The unit test runs 200 devices of 50 copies with the header's order of includes and checks their current spread against 200 single fingers divided by sqrt(50) (0.736 against 0.734%). It fails on the earlier copy.

Sample 25 of the plain-statistics run (30.90 mV) was split with ``mm_ok=0`` on the blocks after the core. That keeps the draws of phase_gen and the core, which come first, exactly. With mismatch in phase_gen and the core alone the receive-mode shift of Q was -28.9 of -30.4 mV, and with phase_gen alone -5.6 mV (receive runs at the searched codes, by hand).

.. list-table:: Offset over 30 samples at tt, mV (schematic blocks, merged core)
   :header-rows: 1

   * - Figure
     - plain statistics, commit 2ff1498
     - plain statistics, mended ring
     - fingers' statistics, mended ring
   * - offset, worst sample
     - 35.41
     - 30.90
     - 16.65
   * - samples above 10 mV
     - 21
     - 17
     - 5
   * - mean over the samples
     - 13.59
     - 13.21
     - 6.84
   * - offset_settle, worst sample
     - 2.13
     - 1.93
     - 2.10
   * - samples above 0.5 mV
     - 24
     - 27
     - 22
   * - parked residual
     - 0.42 to 5.50
     - 0.49 to 6.05
     - 0.41 to 4.72

The last column is ``signoff sim signoff/channel.toml offset --corner tt --samples 30`` on the tree of commit 14f2cbc. The row still misses on 5 samples, and the settling row on 22.

``make offset-views`` compares the view with the per-finger core, on which Magic's netlist gives every finger its own instance and so its own draws. On the tree of commit 14f2cbc the per-finger run (``-D core=build/extracted/mixer_core_fingers_cell.spice``, 291 core-minutes against 61 for the merged one, 8 runs at a time) gave 1.28 to 16.17 mV with 4 samples above 10 mV and a mean of 6.51 mV, and ``offset_settle`` 1.95 mV at worst with 13 samples above 0.5 mV. The rms of offset_after_mv is 7.66 mV on the merged view and 7.24 mV on the per-finger view, 1.06 times apart, inside the 1.2 that the target allows. The two views draw different numbers, so their samples were compared only as a whole.
