# ikat-mixfirst

ikat-mixfirst is a mixer-first receiver channel for the RX side of a SAW-less FDD front end on IHP SG13G2. A 50 ohm antenna port feeds an 8-path passive mixer directly. Baseband LNAs with resistive feedback through source followers set the match, and a cross feedback between paths cancels the rf node's capacitance, so the baseband capacitors can stay large enough to reflect the transmitter 200 MHz away while the receive band stays matched. A Gm-weighted recombiner forms differential I and Q, and a current DAC on each output trims the offset after a search that runs with the LO parked.

The channel tunes from 0.75 to 1.0 GHz LO (a 3 to 4 GHz bench LO divided by four), runs from one 1.08 to 1.32 V supply on sg13_lv devices, and is specified from -40 to 85 C.

## Block diagram

```
 lo_p, lo_n (3-4 GHz) ---> phase_gen ---- w0..w7 (25 %), clk, clkb ----+
                            ^ park                                      |
                                                                        v
 rf (50 ohm) -------------------------------------------------> mixer_core
                                                                        | bb0..bb7
                                        bias (constant gm) --vbn--> bb_lna x 8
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
| mixer_core | circuits/mixer_core.spice | schematic (drawn layout pending) |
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

RESULTS_PLACEHOLDER

## Commands

```
make sim     # channel testbench at tt, prints its figures
make test    # what CI runs: unit tests, then signoff run on every configuration
```

`make test` needs `signoff`, the project's sign-off tool, on the PATH, with ngspice, Icarus Verilog and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints. `make hand` prints the hand calculation of the match and bandwidth.
