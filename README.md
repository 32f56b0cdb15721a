# ikat-mixfirst

ikat-mixfirst is a mixer-first receiver channel for the RX side of a SAW-less FDD front end on IHP SG13G2. A 50 ohm antenna port feeds an 8-path passive mixer directly. Baseband LNAs with resistive feedback through source followers set the match, and a cross feedback between paths cancels the rf node's capacitance, so the baseband capacitors can stay large enough to reflect the transmitter 200 MHz away while the receive band stays matched. A Gm-weighted recombiner forms differential I and Q, and a current DAC on each output trims the offset after a search that runs with the LO parked.

The channel tunes from 0.75 to 1.0 GHz LO (a 3 to 4 GHz bench LO divided by four), runs from one 1.08 to 1.32 V supply on sg13_lv devices, and is specified from -40 to 85 C.

## Block diagram

```
 lo_p, lo_n (3-4 GHz) ---> phase_gen: LO buffers, ring of two flip-flops
                            ^ park        | rails r0..r7, clk, clkb
                                          v
 rf (50 ohm) ---------------------> mixer_core (drawn): NAND3 retiming, drivers,
                                          | switches, cap_cmim banks
                                          | bb0..bb7
                                          v
                   bias (constant gm) --> bb_lna x 8 (Rf, cross feedback Rx, park star load)
                                          | x0..x7
                                          v
       code_i, code_q, cmp_clk --> offset_trim <-> recombiner --> out_ip/in, out_qp/qn
                                     | cmp_i, cmp_q
                                     v
                            cal_logic (SystemVerilog)
```

| Block | File | View |
|---|---|---|
| phase_gen | circuits/phase_gen.spice | schematic |
| mixer_core | layout/mixer_core.py, circuits/mixer_core.spice | drawn layout (`make layout`), schematic for LVS |
| bb_lna | circuits/bb_lna.spice | schematic |
| recombiner | circuits/recombiner.spice | schematic |
| offset_trim | circuits/offset_trim.spice | schematic |
| bias | circuits/bias.spice | schematic |
| channel | circuits/channel.spice | top level, included by the testbenches |
| cal_logic | rtl/cal_logic.sv | RTL, taken through the stock OpenROAD flow (`flow/`) |
| model | model/channel.sv | real-number SystemVerilog model, its parameters from block runs at each corner |

## Views of the drawn core

`make extract` has Magic extract the drawn mixer_core with one device a finger (`build/extracted/mixer_core.spice`) and then writes two views of it with `scripts/merge_fingers.py`. The merged view (`mixer_core_merged.spice`) writes the parallel fingers of each device as one finger with m copies, so it keeps the fringe capacitance that the kit gives every finger, and the mixer_core testbench ran about ten times faster on it than on the per-finger view (27 s against 4 to 5 minutes, design notes, "Simulation time"). The per-finger view (`mixer_core_fingers_cell.spice`, and `mixer_core_fingers.spice` under a name of its own) keeps every finger. Both put the inversion capacitors in the kit's RF mode. Every channel-level testbench simulates the merged view, and the `core_views` testbench of `signoff/mixer_core.toml` holds the two views within 0.1 ohm of switch resistance and 2% of the rf node's capacitance at every corner. `signoff sim signoff/channel.toml BENCH -D core=build/extracted/mixer_core_fingers_cell.spice` runs a testbench on the per-finger view.

Every MOS capacitor, and every device of 1 um length or more whose gate carries the signal or whose channel carries signal current, is simulated with the kit's RF mode (`rfmode=1`), in the schematics and in both views of the core. Current sources whose gate sits on a bias node keep the default card (design notes, "RF mode").

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | analog in | antenna port, 50 ohm, DC at the baseband common mode, AC-coupled outside the IP |
| lo_p, lo_n | analog in | 4x LO, 3 to 4 GHz differential sine, at least 0.3 V peak per pin |
| out_ip, out_in, out_qp, out_qn | analog out | differential I and Q, each pin loaded by 1 pF and 10 kohm |
| park | digital in | high: LO buffer inputs held low, divider ring stopped, every switch off, star load on |
| ci0..ci6, cq0..cq6 | digital in | trim codes, ci6 and cq6 are the sign |
| cmp_clk | digital in | comparator strobe |
| cmp_i, cmp_q | digital out | high when the P output is above the N output |
| vdd, vss | supply | 1.08 to 1.32 V |

## Datasheet

The [datasheet](doc/datasheet.rst) is the user guide to the channel: its modes, operating conditions, calibration, every row at each corner with its source and run, and the main curves.

## Results

Every row below comes from the run of `.ci/run` on a clean clone with an empty HOME at commit 2ff1498. There `signoff run signoff/mixer_core.toml` ended SIGNOFF PASS, and `signoff run signoff/channel.toml` ended SIGNOFF OPEN, with every failing row and the uncaught planted Rf fault listed in `signoff/pending`. Later commits changed documents and the pending list only. Every block is simulated from its schematic except mixer_core, which every testbench that includes it simulates from the merged view of its drawn layout's extraction (see "Views of the drawn core"). The model rows compare the real-number model with the same run's transistors, and the noise figure is the model's estimate. The datasheet lists every row.

At 4 GHz the retiming chain of the drawn core brings no whole pulse to every switch at slow_cold and slow_hot, once the merged view carries the outer fringe of every drawn finger. The channel figures there are those of a channel whose switches run only in part, and the testbenches that need every pulse (model, model_sweep, conduction, phase_gen_4g) give no value there ("no value" below).

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| s11_inband (S11 at +5 MHz, dB) | at most -10 | -9.31 (missed) | -3.98 (missed) | -6.79 (missed) | -9.36 (missed) |
| s11_10mhz (S11 at +10 MHz, dB, project's row) | at most -10 | -6.86 (missed) | -3.81 (missed) | -4.00 (missed) | -7.03 (missed) |
| tx_reflection (at +200 MHz, dB) | at least -4 | -1.34 | -8.22 (missed) | -3.45 | -1.21 |
| gain (antenna to I, +5 MHz, dB) | at least 30 | 32.12 | 27.95 (missed) | 31.99 | 33.03 |
| gain_20mhz (relative to 5 MHz, dB) | -4 to -2 | -3.32 | -6.68 (missed) | -5.91 (missed) | -2.73 |
| function (sideband rejection, dB) | at least 25 | 48.1 | 14.0 (missed) | 26.0 | 47.2 |
| power (mW) | at most 70 (tt) | 41.2 | | | |
| blocker_drop (dB) | -1 to 1 | 0.50 | 7.60 (missed) | 1.89 (missed) | 0.92 |
| s11_inband_lsb (S11 at -5 MHz, dB) | at most -10 | -10.73 | no value | no value | -9.77 (missed) |
| s11_10mhz_lsb (S11 at -10 MHz, dB, project's row) | at most -10 | -9.20 (missed) | no value | no value | -8.70 (missed) |
| gain_lsb (at -5 MHz, dB) | at least 30 | 31.34 | no value | no value | 32.16 |
| gain_20mhz_lsb (dB) | -4 to -2 | -3.60 | no value | no value | -3.27 |
| offset (mV, 30 samples at tt) | at most 10 | 2.37 to 35.41, 21 samples above 10 (missed) | | | |
| offset_settle (mV, 30 samples at tt, project's row) | at most 0.5 | 0.23 to 2.13, 24 samples above 0.5 (missed) | | | |
| model_gain (model minus transistors at -5 MHz, dB) | -1 to 1 | +1.71 (missed) | no value | no value | +1.32 (missed) |
| noise_figure (model estimate, dB, stretch) | at most 5 | 8.39 | no value | no value | 7.18 |
| stability (lowest phase margin, deg) | at least 45 | 97.3 | 100.8 | 100.3 | 96.6 |
| startup (bias ratio) | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | |
| setup_slack, hold_slack (ns) | at least 0 | 5.159 (slow), 0.131 (fast) | | | |
| route_violations | 0 | 0 | | | |

At 85 C with typical and fast MOS, outside CI (`signoff sim extra/hot.toml channel` on the circuits of commit 78b00b8, schematic blocks with the extracted core, the channel testbench only), the channel gain is 31.57 dB with typical MOS at 1.2 V, 31.28 dB with fast MOS at 1.08 V and 32.17 dB with fast MOS at 1.32 V, where the parked ring now starts with rail r1 at 24 mV (design notes, "Recombiner gain at 85 C" and "Parked ring with fast MOS at 85 C").

The +/-10 MHz tones that read s11_10mhz and s11_10mhz_lsb run at -60 dBm, 20 dB below the others, so that their products leave the specification's figures alone (design notes, "Band-edge tones at -60 dBm"). As the next aim the testbenches also print S11 at +20 MHz (-3.29 dB at tt) and at -20 MHz (-6.60 dB at tt). The model testbench prints the parts of its noise factor at 5 MHz, each relative to the source: at tt the LNA 5.00, the overlap loss 0.47, the recombiner and trim 0.29, the switch resistance 0.09 and harmonic folding 0.06. The block rows (LNA, LO timing, conduction, trim and the switch resistance of the drawn core) are in the datasheet. The channel's dB figures carry about 0.1 dB of numerical spread, the size by which a change of the matrix solver alone moved them at tt (design notes, "Step control with RF mode"). The offset figures carry up to about 1 mV of numerical error, measured against runs at reltol=1e-4 (design notes, "Numerical error of the receive-mode offset").

mixer_core passes DRC, LVS and its extraction in `signoff/mixer_core.toml` (SIGNOFF PASS in the same run). Its layout holds 82,944 um2 of MIM in 16 devices of 72 by 72 um.

![mixer_core layout](doc/mixer_core_layout.png)

The layout picture is made by `make picture` (`layout/picture.py`) from the GDS that `layout/mixer_core.py` draws.

## Simulation time

CI must fit 240 core-minutes, which is all of CI's 120 minutes on a 2-core machine. The clean-clone run at commit 2ff1498 took 1,572 s of wall time on 8 cores and 146 core-minutes of CPU (`times` in `.ci/run`, which prints the comparison), so it fits in that run. The same testbenches printed 276 core-minutes at 7efcfa6, and earlier runs 245 to 321. The time of each testbench halved alike from 7efcfa6 (channel 101 to 50.6, offset 108 to 54.8, model 28 to 15.9), while the circuits changed only in the recombiner and the offset search's step control, so the host of the day made most of the difference and the margin to 240 is not settled. The CPU time of each testbench below is ngspice's analysis time from the logs of the run at 2ff1498.

| Testbench | Runs | Core-minutes a run | Core-minutes in all |
|---|---|---|---|
| offset (parked search, then 56 ns of receive mode at its codes) | 30 samples at tt | 1.6 to 2.2 | 54.8 |
| channel (490 ns) | 4 corners | 9.9 to 18.3 (fast_cold) | 50.6 |
| model (block runs and 260 ns below the LO) | tt and fast_cold; the slow corners stop at their block runs | 6.4 and 9.5 | 15.9 |
| core_views (both views of the core at 4 GHz, `signoff/mixer_core.toml`) | 4 corners | at most 1.7 (wall time of the configuration's spec check) | at most 6.7 |
| everything else (stability, startup, lna, trim, phase_gen, conduction, model_sweep, logic, flow, faults, DRC, LVS, extraction, unit tests) | | | the remainder, about 18 |

Three changes cut the time (design notes, "What a simulated nanosecond costs" and the sections after it). `core_views` runs with the channel testbenches' step control (trap, reltol=1e-3, 10 ps maximum step) instead of gear at reltol=1e-4 with a 2 ps step, about 3 core-minutes a corner instead of 9, and both views still agree within 7e-6 ohm and 3e-10 %. The channel testbench and the model's transient below the LO leave out the trim's two comparators and latches (`trim_comparators=0`), which only hold a level there. That makes each Newton iteration about a tenth cheaper and leaves every figure unchanged to the fourth digit at tt. The offset testbench runs the parked search and receive mode as two runs, so that receive mode gets the 10 ps maximum step. That follows a run at reltol=1e-4 more closely, but costs about as many iterations as the single run did.

A simulated ns of receive mode costs about 460 Newton iterations at tt and 650 at fast_cold, and an iteration about 5 to 6 ms of one core on the host of the run at 7efcfa6, 87% of it in the kit's device models. Larger maximum steps, gear, `bypass`, `trtol=8` and `reltol=2e-3` were measured and not taken, because they cost more or moved a figure, and so were looser `abstol` and `vntol` (under 3% saved), a higher `itl4` (no change) and a settled park before the offset's receive mode, which settles no sooner after park falls (design notes). Once the slow corners pulse again, the channel (4 by 490 ns), the model's transient (4 by 260 ns) and the offset (30 by 56 ns) hold about 4,700 ns of receive mode. On the host of the run at 7efcfa6 that needed fewer simulated ns or fewer evaluated devices from the design itself; on the host of the run at 2ff1498 the present testbenches fit with the slow corners' model transients still missing.

## Commands

```
make test         # what CI runs: unit tests, the logic test, then signoff run on every configuration in signoff/
make sim          # channel testbench at tt (about 33 minutes of one core), prints its figures at the end
make offset       # two samples of the offset testbench at tt
make offset-views # offset spread on the merged core against the per-finger core, 30 samples each, outside CI
make logic        # search and reset testbench of cal_logic in Icarus
make flow         # cal_logic through the stock OpenROAD flow (about 2.5 core-minutes)
make model-test   # the real-number model against hand formulas
make plots        # datasheet curves and results table from the last signoff run
make crossed      # block testbenches at the crossed corners, outside CI
make hot          # channel and model at 85 C with typical and fast MOS, outside CI
make layout       # draw mixer_core (build/layout/mixer_core.gds)
make picture      # doc/mixer_core_layout.png from the drawn core
```

`make test` installs the Python packages it imports (pytest, numpy) and needs `signoff`, the project's sign-off tool, on the PATH, with ngspice, Icarus Verilog, Yosys, OpenROAD and its flow scripts under `$FLOW_HOME`, KLayout, Magic and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. `make hand` prints the hand calculation of the match and bandwidth. `make plots` installs matplotlib, which CI does not use, and so does `scripts/plot_channel.py`, which draws the spectrum from a channel run's `channel.txt`.
