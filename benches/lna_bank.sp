* LNA path with its bank share

.include circuits/bias.spice
.include circuits/bb_lna.spice

* supply and bias
vdd vdd 0 {vdd}
xbias vbn vdd 0 bias

* one path in receive mode, rx tied to bb as in the lna testbench
xlna bbp x fb bb star 0 vbn vdd 0 bb_lna
vpin bb bbp dc 0 ac 0

* bank share of one node as drawn in the core
* The inversion capacitor runs in RF mode, because its 10 um channel is lossy at baseband.
vbank bb bank dc 0 ac 0
xcma bank 0 cap_cmim w=72u l=72u
xcmb bank 0 cap_cmim w=72u l=72u
xmcinv vdd bank vdd vdd sg13_lv_pmos w=200u l=10u ng=20 as=41p ad=38p ps=228.2u pd=207.6u rfmode=1

* antenna through the bank, AC-coupled like rf
vant ant 0 dc 0 ac 1
cblock ant ant_bb 1u
rant ant_bb bb 460

* recombiner gates as eight paths drive them (316 fF on even x, 381 fF on odd x at 5 MHz, tt) and 40 fF of wire
cx x 0 390f

.control
set num_threads=1
save bb x fb i(vpin) i(vbank)
op
let bb_dc = v(bb)
echo "bb_dc_v = $&bb_dc"

ac dec 40 100k 1g
let w = 2 * pi * frequency

* admittances that the bank share and the path put on bb
let y_bank = i(vbank) / v(bb)
let y_path = i(vpin) / v(bb)
let g_bank = real(y_bank)
let c_bank = imag(y_bank) / w
let g_path = real(y_path)
let c_path = imag(y_path) / w
* at 5 MHz
let bank_g_5mhz = -1e30
meas ac bank_g_5mhz find g_bank at=5e6
if bank_g_5mhz > -1e30
  let bank_g_5mhz_us = bank_g_5mhz * 1e6
  echo "bank_g_5mhz_us = $&bank_g_5mhz_us"
end
let bank_c_5mhz = -1e30
meas ac bank_c_5mhz find c_bank at=5e6
if bank_c_5mhz > -1e30
  let bank_c_5mhz_pf = bank_c_5mhz * 1e12
  echo "bank_c_5mhz_pf = $&bank_c_5mhz_pf"
end
let path_g_5mhz = -1e30
meas ac path_g_5mhz find g_path at=5e6
if path_g_5mhz > -1e30
  let path_g_5mhz_us = path_g_5mhz * 1e6
  echo "path_g_5mhz_us = $&path_g_5mhz_us"
end
let path_c_5mhz = -1e30
meas ac path_c_5mhz find c_path at=5e6
if path_c_5mhz > -1e30
  let path_c_5mhz_pf = path_c_5mhz * 1e12
  echo "path_c_5mhz_pf = $&path_c_5mhz_pf"
end

* at 20 MHz
let bank_g_20mhz = -1e30
meas ac bank_g_20mhz find g_bank at=20e6
if bank_g_20mhz > -1e30
  let bank_g_20mhz_us = bank_g_20mhz * 1e6
  echo "bank_g_20mhz_us = $&bank_g_20mhz_us"
end
let bank_c_20mhz = -1e30
meas ac bank_c_20mhz find c_bank at=20e6
if bank_c_20mhz > -1e30
  let bank_c_20mhz_pf = bank_c_20mhz * 1e12
  echo "bank_c_20mhz_pf = $&bank_c_20mhz_pf"
end
let path_g_20mhz = -1e30
meas ac path_g_20mhz find g_path at=20e6
if path_g_20mhz > -1e30
  let path_g_20mhz_us = path_g_20mhz * 1e6
  echo "path_g_20mhz_us = $&path_g_20mhz_us"
end
let path_c_20mhz = -1e30
meas ac path_c_20mhz find c_path at=20e6
if path_c_20mhz > -1e30
  let path_c_20mhz_pf = path_c_20mhz * 1e12
  echo "path_c_20mhz_pf = $&path_c_20mhz_pf"
end

* path gain, input resistance and pole
let loop = -real(v(fb) / v(bb))
let gain_x = mag(v(x) / v(bb))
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

* antenna to x, 20 MHz over 5 MHz
let x_ant = mag(v(x))
meas ac x_5mhz find x_ant at=5e6
meas ac x_20mhz find x_ant at=20e6
if x_5mhz > 0
  let ratio = 20 * log10(x_20mhz / x_5mhz)
  echo "x_ratio_20mhz_db = $&ratio"
end
rusage time
.endc

.end
