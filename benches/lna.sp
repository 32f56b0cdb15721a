* LNA path operating point and loop gain

* bb_lna runs its MOS capacitor and its long signal devices in RF mode (rfmode=1)
.include circuits/bias.spice
.include circuits/bb_lna.spice

* supplies, the path on its own source for its power
vdd vdd 0 {vdd}
vpath vdd_path 0 {vdd}
xbias vbn vdd 0 bias

* one path in receive mode
* rx is tied to bb so that A0 and Rin are the path's own, without the cross feedback
xlna bb x fb bb star 0 vbn vdd_path 0 bb_lna

* antenna through the bank, AC-coupled like rf
vant ant 0 dc 0 ac 1
cblock ant ant_bb 1u
rant ant_bb bb 460
cbb bb 0 40p

* recombiner gates as eight paths drive them (316 fF on even x, 381 fF on odd x at 5 MHz, tt) and 40 fF of wire
cx x 0 390f

.control
set num_threads=1
save bb x fb vdd_path vdd ant_bb vbn i(vpath) i(vdd) i(vant)
op
let bb_dc = v(bb)
let x_dc = v(x)
let fb_dc = v(fb)
let p_path = -i(vpath) * v(vdd_path) * 1e3
let p_bias = -i(vdd) * v(vdd) * 1e3
echo "bb_dc_v = $&bb_dc"
echo "x_dc_v = $&x_dc"
echo "fb_dc_v = $&fb_dc"
echo "lna_power_mw = $&p_path"
echo "bias_power_mw = $&p_bias"

ac dec 40 100k 1g
* forward gain to x, loop gain to fb, input admittance of the path
let gain_x = mag(v(x) / v(bb))
let loop = -real(v(fb) / v(bb))
let y_path = (v(ant_bb) - v(bb)) / 460 / v(bb)
let g_path = real(y_path)
meas ac loop_1mhz find loop at=1e6
meas ac g_1mhz find g_path at=1e6
meas ac gain_x_1mhz find gain_x at=1e6
let gain_rel = gain_x / gain_x_1mhz
let wp_hz = 0
meas ac wp_hz when gain_rel=0.70711 fall=1
if loop_1mhz > 0
  echo "a0 = $&loop_1mhz"
end
if g_1mhz > 0
  let rin = 1 / g_1mhz
  echo "rin_ohm = $&rin"
end
if wp_hz > 0
  let wp = wp_hz / 1e6
  echo "wp_mhz = $&wp"
end
.endc

.end
