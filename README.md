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

Every row below comes from the run of `.ci/run` on a clean clone with an empty HOME at commit a32a4ab. There `signoff run signoff/channel.toml` ended SIGNOFF OPEN, with every failing row listed in `signoff/pending`, and `signoff run signoff/mixer_core.toml` ended SIGNOFF PASS. Later commits changed documents and the structure of the measurement scripts, not the circuits, testbenches or limits. Every block is simulated from its schematic except mixer_core, which every testbench that includes it simulates from the extraction of its drawn layout. The model rows compare the real-number model with the same run's transistors, and the noise figure is the model's estimate. The datasheet lists every row.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| s11_inband (S11 at +5 MHz, dB) | at most -10 | -10.71 | -10.78 | -10.92 | -11.26 |
| tx_reflection (at +200 MHz, dB) | at least -4 | -0.99 | -1.82 | -1.39 | -0.77 |
| gain (antenna to I, +5 MHz, dB) | at least 30 | 32.05 | 31.78 | 30.56 | 32.70 |
| gain_20mhz (relative to 5 MHz, dB) | -4 to -2 | -2.54 | -4.37 (missed) | -3.52 | -2.25 |
| function (sideband rejection, dB) | at least 25 | 48.8 | 27.3 | 39.3 | 37.1 |
| power (mW) | at most 70 (tt) | 36.8 | 25.7 | 28.2 | 44.5 |
| blocker_drop (dB) | -1 to 1 | 0.41 | 0.06 | 0.26 | 0.89 |
| s11_inband_lsb (S11 at -5 MHz, dB) | at most -10 | -10.59 | -18.70 | -13.47 | -9.83 (missed) |
| gain_lsb (at -5 MHz, dB) | at least 30 | 31.42 | 31.42 | 30.02 | 31.71 |
| gain_20mhz_lsb (dB) | -4 to -2 | -2.99 | -4.40 (missed) | -3.44 | -2.65 |
| offset (mV, 30 samples at tt) | at most 10 | 1.54 to 18.49, 10 samples above 10 (missed) | | | |
| model_gain (model minus transistors at -5 MHz, dB) | -1 to 1 | -0.07 | +0.60 | -0.38 | +0.04 |
| noise_figure (model estimate, dB, stretch) | at most 5 | 8.65 | 8.07 | 9.80 | 7.33 |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | |
| setup_slack, hold_slack (ns) | at least 0 | 5.159 (slow), 0.131 (fast) | | | |
| route_violations | 0 | 0 | | | |

The block rows (stability, start-up, LNA, LO timing, conduction, trim and the switch resistance of the drawn core) are in the datasheet. The fast_cold channel figures carry more numerical uncertainty than the tt ones, because the channel testbenches integrate with trap at `reltol=1e-3`, which moved the 20 MHz ratio below the LO by 0.12 dB against gear at `reltol=1e-4` at fast_cold (design notes, "Tolerance at fast_cold").

mixer_core passes DRC, LVS and its extraction in `signoff/mixer_core.toml` (SIGNOFF PASS in the same run). Its layout holds 82,944 um2 of MIM in 16 devices of 72 by 72 um.

![mixer_core layout](doc/mixer_core_layout.png)

The layout picture is made by `make picture` (`layout/picture.py`) from the GDS that `layout/mixer_core.py` draws.

## Simulation time

CI aims at 240 core-minutes, which is 30 minutes on 8 cores and all of CI's 120 minutes on a 2-core machine. It does not fit yet. The clean-clone run at commit a32a4ab took 2,852 s of wall time on 8 cores, which other work shared, and 268 core-minutes of CPU (`times` in `.ci/run`, which prints the comparison), 28 over the aim. The channel, model and offset testbenches took most of them. A second clean-clone run at commit 2668450, with the machine to itself, reproduced every figure and took 2,717 s of wall time and 283 core-minutes, 43 over the aim. The CPU time therefore varies by a few percent from run to run, and on a 2-core machine CI would need about 134 to 142 minutes, over CI's 120. The wall time of each run, each on one core, was:

| Testbench | Runs | Minutes a run | Minutes in all |
|---|---|---|---|
| channel (490 ns) | 4 corners | 24 to 36 | 114 |
| model (block runs, model, 260 ns transient below the LO) | 4 corners | 10.5 to 17.3 | 52 |
| offset (about 215 ns parked, 40 ns in receive) | 30 samples at tt | 2.8 to 4.4 | 112 |
| trim | 4 corners | 1.7 to 2.2 | 8 |
| phase_gen_3g, phase_gen_4g, conduction | 4 corners each | 0.4 to 1.1 | 8 |
| model_sweep | 4 corners | 0.4 to 1.0 | 3 |
| flow (OpenROAD, two threads) | once | 1.9 | 2 |
| stability, lna, startup, logic | 4 corners, logic once | under 0.5 | 1 |
| planted faults (startup, model_sweep at 4 corners, logic) | | | 1.6 |
| mixer_core configuration (extraction, LVS, DRC, its row, its fault) | | | 2 |

These wall times add up to more than the CPU time, because the runs shared the machine. Two changes brought the channel runs into CI. The divider ring had oscillated whenever the LO stood still, so the 2 us transient operating point alone took about 70 core-minutes. Park now stops the ring, and every channel-level testbench starts parked. The channel testbenches integrate with trap at `reltol=1e-3` instead of gear at `reltol=1e-4`, which at tt moved no channel figure by more than 0.03 dB and took 35.5 core-minutes instead of about 120 (design notes, "Simulation time"). At fast_cold the same setting moved the 20 MHz ratio below the LO by 0.12 dB against a gear run that took 70 core-minutes (design notes, "Tolerance at fast_cold"). The offset testbench also sets `xtrtol=7`, because ngspice cuts trtol to 1 beside XSPICE devices. The channel still runs at about 2.9 to 4.4 s of one core a simulated ns, against the plan's 2.5, because the 4 GHz edges and the 10 ps maximum step that the DFTs need keep the steps at a few ps, and every Newton iteration costs about 8 ms of device evaluation. The model testbench replaced the channel_lsb testbench and adds about one core-minute of block runs to its transient.

## Commands

```
make test         # what CI runs: unit tests, the logic test, then signoff run on every configuration in signoff/
make sim          # channel testbench at tt (about 30 minutes of one core), prints its figures at the end
make offset       # two samples of the offset testbench at tt
make logic        # search and reset testbench of cal_logic in Icarus
make flow         # cal_logic through the stock OpenROAD flow (about 2.5 core-minutes)
make model-test   # the real-number model against hand formulas
make plots        # datasheet curves and results table from the last signoff run
make crossed      # block testbenches at the crossed corners, outside CI
make layout       # draw mixer_core (build/layout/mixer_core.gds)
make picture      # doc/mixer_core_layout.png from the drawn core
```

`make test` installs the Python packages it imports (pytest, numpy) and needs `signoff`, the project's sign-off tool, on the PATH, with ngspice, Icarus Verilog, Yosys, OpenROAD and its flow scripts under `$FLOW_HOME`, KLayout, Magic and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. `make hand` prints the hand calculation of the match and bandwidth. `make plots` installs matplotlib, which CI does not use, and so does `scripts/plot_channel.py`, which draws the spectrum from a channel run's `channel.txt`.
