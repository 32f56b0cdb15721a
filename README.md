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
| cal_logic | rtl/cal_logic.sv | RTL |

## Ports

| Port | Direction | Description |
|---|---|---|
| rf | analog in | antenna port, 50 ohm, DC at the baseband common mode, AC-coupled outside the IP |
| lo_p, lo_n | analog in | 4x LO, 3 to 4 GHz differential sine, at least 0.3 V peak per pin |
| out_ip, out_in, out_qp, out_qn | analog out | differential I and Q, each pin loaded by 1 pF and 10 kohm |
| park | digital in | high: LO buffer held low, every switch off, star load on |
| ci0..ci6, cq0..cq6 | digital in | trim codes, ci6 and cq6 are the sign |
| cmp_clk | digital in | comparator strobe |
| cmp_i, cmp_q | digital out | high when the P output is above the N output |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The figures below come from one `signoff run signoff/channel.toml` of this configuration on a clean clone (the run that CI makes, with Rx = 6.2 kohm), on the schematic netlists with estimated wire loads. A value that signoff did not judge because the row has no value at another corner was read from that run's logs. No figure comes from an extracted layout or from the model, because mixer_core is not drawn and the model is not built yet. A row that misses its limit is listed in `signoff/pending`.

| Row | Limit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| s11_inband (S11 at +5 MHz) | at most -10 dB | -11.35 | no value | -0.04 | -12.24 |
| tx_reflection (at +200 MHz) | at least -4 dB | -1.24 | no value | -0.05 | -0.76 |
| gain (antenna to I, +5 MHz) | at least 30 dB | 33.86 | no value | -29.2 | 33.72 |
| gain_20mhz (relative to 5 MHz) | -4 to -2 dB | -3.30 | no value | -12.1 | -2.51 |
| function_typical, function (sideband rejection) | at least 25 dB | 63.3 | no value | 5.3 | 63.0 |
| power | at most 70 mW (tt) | 36.6 | | | |
| blocker_drop | -1 to 1 dB | 0.32 | no value | 13.7 | 0.52 |
| s11_inband_lsb (S11 at -5 MHz) | at most -10 dB | -16.41 | no value | -0.04 | -12.48 |
| gain_lsb (-5 MHz) | at least 30 dB | 33.09 | no value | -31.7 | 32.96 |
| gain_20mhz_lsb | -4 to -2 dB | -3.23 | no value | -11.8 | -2.69 |
| offset | at most 10 mV | no testbench | | | |
| stability (phase margin) | at least 45 deg | 94.8 | 98.8 | 98.2 | 94.1 |
| startup (bias ratio) | 0.95 to 1.05 | 1.00 | 1.00 | 1.00 | 1.00 |
| lna_gain (A0) | 6 to 8 | 7.44 | 6.36 | 6.43 | 7.69 |
| lna_bb_dc | 0.15 to 0.25 V | 0.171 | 0.241 | 0.160 | 0.180 |
| retime_offset_4g, _max (d) | 40 to 85 ps | 50.4 to 64.9 | no pulse | no pulse | 30.1 to 44.0 |
| retime_offset_3g, _max (d) | 40 to 85 ps | 45.6 to 63.3 | no pulse | 89.1 to 109.4 | 29.7 to 44.2 |
| pulse_overlap_4g | at most 0 ps | +4.4 | no pulse | no pulse | +10.3 |
| conduction (ratio) | at least 0.8 | 0.847 | no pulse | no pulse | 0.933 |
| gate_edge_rise, gate_edge_fall | at most 25 ps (tt) | 36.5, 30.6 | | | |
| trim_lsb (trim testbench, stand-in bias) | at most 4 mV | 3.22 | 2.38 | 2.54 | 3.95 |

The channel works at tt and fast_cold. At slow_cold the operating point of the whole channel does not converge, and at slow_cold and slow_hot the LO path gives no switch pulse with a 4 GHz input, so those corners receive nothing. The offset row has no testbench in the configuration yet (see the design notes).

![I + jQ at tt](doc/channel_spectrum_tt.png)

The plot shows the level of I + jQ over the antenna voltage in the first window of the channel testbench at tt. It was made by `scripts/plot_channel.py` from that run's `channel.txt`. The tones at +5 and +20 MHz are wanted, and -5 MHz is the image.

The channel testbench (490 ns with the blocker window) took 50 minutes of one core at tt in `signoff sim` with other simulations running beside it. That is about 6 s a simulated ns for about 600 devices, against the plan's 35 minutes for 450. The lower-sideband testbench (260 ns) took 26 minutes. In the clean-clone run on 8 cores the spec check took 76 minutes, set by the channel testbench at fast_cold, and the whole CI script about 80 minutes, against the 30 minutes that CI aims at.


## Commands

```
make sim     # channel testbench at tt, prints its figures
make test    # what CI runs: unit tests, then signoff run on every configuration
```

`make test` needs `signoff`, the project's sign-off tool, on the PATH, with ngspice, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. `make hand` prints the hand calculation of the match and bandwidth. `scripts/plot_channel.py` needs matplotlib (`pip install matplotlib`), which CI does not use.
