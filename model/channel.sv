// Channel real-number model
`timescale 1ns / 1ps

module channel_model;

  localparam real PI = 3.141592653589793;
  localparam integer N = 8;
  localparam real RS = 50.0;
  localparam real F_LO = 1.0e9;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0 = 290.0;
  localparam integer NOISE_POINTS = 7;

  // Block figures, read from the file that the command writes
  real a0_fb, fp_fb, a0_x, fp_x, rf, rx, c_lna;
  real c_bb, c_rf, rsw;
  real bank_y_re, bank_y_im;
  real g_rec, w_half, f_out;
  real lna_x_a1, lna_x_a3, lna_fb_a1, lna_fb_a3, rec_a1, rec_a3;
  real temp_c;
  real noise_f[0:NOISE_POINTS-1];
  real noise_lna[0:NOISE_POINTS-1];
  real noise_rec[0:NOISE_POINTS-1];

  // The sign of the quarter-period factor on Rx. Path k-2 is sampled a quarter LO period
  // earlier, so its baseband phasor is -j times that of path k for a tone on either side.
  integer rx_sign = -1;

  // Switch-bank terms
  real gamma, rsh, sinc;

  // Loss of overlapping pulses: the driven bank's admittance at each node beyond the ideal bank's
  real overlap_re, overlap_im;

  // Results of one evaluation at an offset
  real zin_re, zin_im, s11_db, gain_db;
  real out_re, out_im;
  real nf_db;

  // Parts of the noise factor, each relative to the source
  real part_switch, part_folding, part_lna, part_overlap, part_recombiner;

  // Complex arithmetic
  task automatic cmul(input real ar, input real ai, input real br, input real bi,
                      output real zr, output real zi);
    zr = ar * br - ai * bi;
    zi = ar * bi + ai * br;
  endtask

  task automatic cdiv(input real ar, input real ai, input real br, input real bi,
                      output real zr, output real zi);
    real d;
    d = br * br + bi * bi;
    zr = (ar * br + ai * bi) / d;
    zi = (ai * br - ar * bi) / d;
  endtask

  task automatic cpar(input real ar, input real ai, input real br, input real bi,
                      output real zr, output real zi);
    real pr, pi_, sr, si;
    cmul(ar, ai, br, bi, pr, pi_);
    sr = ar + br;
    si = ai + bi;
    cdiv(pr, pi_, sr, si, zr, zi);
  endtask

  function automatic real mag2(input real zr, input real zi);
    mag2 = zr * zr + zi * zi;
  endfunction

  function automatic real db20(input real zr, input real zi);
    db20 = 10.0 * $log10(mag2(zr, zi));
  endfunction

  // Single-pole gain A0/(1 + j df/fp) at a signed offset
  task automatic pole(input real a0, input real fp, input real df, output real ar, output real ai);
    cdiv(a0, 0.0, 1.0, df / fp, ar, ai);
  endtask

  // Density at an offset, interpolated on log frequency between the block-run points
  function automatic real density(input integer which, input real df);
    real f, lo, hi, u;
    integer k;
    f = (df < 0) ? -df : df;
    if (f <= noise_f[0]) f = noise_f[0];
    if (f >= noise_f[NOISE_POINTS-1]) f = noise_f[NOISE_POINTS-1];
    density = (which == 0) ? noise_lna[NOISE_POINTS-1] : noise_rec[NOISE_POINTS-1];
    for (k = NOISE_POINTS - 2; k >= 0; k = k - 1)
      if (f >= noise_f[k] && f <= noise_f[k+1]) begin
        u = ($ln(f) - $ln(noise_f[k])) / ($ln(noise_f[k+1]) - $ln(noise_f[k]));
        lo = (which == 0) ? noise_lna[k] : noise_rec[k];
        hi = (which == 0) ? noise_lna[k+1] : noise_rec[k+1];
        density = $exp((1.0 - u) * $ln(lo) + u * $ln(hi));
      end
  endfunction

  // Channel at a signed offset df from the LO. The LNA gains are scaled by scale_x and scale_fb
  // and the recombiner by scale_rec, which the blocker calculation uses for compression.
  task automatic evaluate(input real df, input real scale_x, input real scale_fb, input real scale_rec);
    real w, w_rf;
    real afb_re, afb_im, ax_re, ax_im;
    real ybb_re, ybb_im, t_re, t_im;
    real zbank_re, zbank_im, zm_re, zm_im, zpath_re, zpath_im;
    real yin_re, yin_im;
    real vrf_re, vrf_im, vm_re, vm_im, vbb_re, vbb_im;
    real x_re, x_im, h_re, h_im, k_re, k_im;
    real zs_re, zs_im, zsw_re, zsw_im, zext_re, zext_im, yext_re, yext_im, ytot_re, ytot_im;
    real tsw_re, tsw_im, tsh_re, tsh_im;
    real temperature, p_src, p_sw, p_sh, p_lna, p_ov, p_rec, weight_sum, gain_path2;

    w = 2.0 * PI * df;
    w_rf = 2.0 * PI * (F_LO + df);

    // LNA forward gains to fb and to x, inverting
    pole(a0_fb * scale_fb, fp_fb, df, afb_re, afb_im);
    pole(a0_x * scale_x, fp_x, df, ax_re, ax_im);

    // baseband node: Rf with the loop, bank and input capacitance, Rx from path k-2
    // Ybb = (1 + A)/Rf + s (Cbb + Clna) + (1 + rx_sign j A)/Rx. With the pole in A and the
    // antenna's conductance seen through the bank, this gives the second-order H(s).
    ybb_re = (1.0 + afb_re) / rf + (1.0 - rx_sign * afb_im) / rx;
    ybb_im = afb_im / rf + w * (c_bb + c_lna) + rx_sign * afb_re / rx;
    ybb_re = ybb_re + overlap_re;
    ybb_im = ybb_im + overlap_im;

    // bank: Zin = Rsw + gamma Zbb || Rsh, with C_rf across the pin
    cdiv(gamma, 0.0, ybb_re, ybb_im, zbank_re, zbank_im);
    cpar(zbank_re, zbank_im, rsh, 0.0, zm_re, zm_im);
    zpath_re = rsw + zm_re;
    zpath_im = zm_im;
    cdiv(1.0, 0.0, zpath_re, zpath_im, yin_re, yin_im);
    yin_im = yin_im + w_rf * c_rf;
    cdiv(1.0, 0.0, yin_re, yin_im, zin_re, zin_im);
    cdiv(zin_re - RS, zin_im, zin_re + RS, zin_im, t_re, t_im);
    s11_db = db20(t_re, t_im);

    // EMF to rf, to the switch side of Rsw, then to bb. The switch side carries the
    // fundamental of the held bb staircase, which is sinc times bb, so bb is vm / sinc.
    cdiv(zin_re, zin_im, zin_re + RS, zin_im, vrf_re, vrf_im);
    cdiv(zm_re, zm_im, zpath_re, zpath_im, t_re, t_im);
    cmul(vrf_re, vrf_im, t_re, t_im, vm_re, vm_im);
    vbb_re = vm_re / sinc;
    vbb_im = vm_im / sinc;

    // x, then the recombiner sum of the eight paths into I with its output pole
    cmul(-ax_re, -ax_im, vbb_re, vbb_im, x_re, x_im);
    pole(2.0 * (1.0 + $sqrt(2.0) * w_half) * g_rec * scale_rec, f_out, df, h_re, h_im);
    cmul(x_re, x_im, h_re, h_im, out_re, out_im);

    // gain over the antenna voltage, half the EMF
    gain_db = db20(2.0 * out_re, 2.0 * out_im);

    // Noise estimate for I + jQ, one sideband. Every density is two-sided at +df in I + jQ.
    temperature = temp_c + 273.15;
    cmul(h_re, h_im, -ax_re, -ax_im, k_re, k_im);
    p_src = 2.0 * mag2(out_re, out_im) * 4.0 * BOLTZMANN * T0 * RS;

    // source side seen from the switch: RS with C_rf across the pin
    cdiv(RS, 0.0, 1.0, w_rf * c_rf * RS, zs_re, zs_im);
    zsw_re = rsw + zs_re;
    zsw_im = zs_im;

    // Rsw in series: its voltage reaches the switch side as zm / (zm + Rsw + zs)
    cdiv(zm_re, zm_im, zm_re + zsw_re, zm_im + zsw_im, tsw_re, tsw_im);
    p_sw = 2.0 * mag2(k_re, k_im) * mag2(tsw_re, tsw_im) / (sinc * sinc)
           * 4.0 * BOLTZMANN * temperature * rsw;

    // Rsh, the harmonic folding of the eight-path bank, as a current into the switch side
    cpar(zm_re, zm_im, zsw_re, zsw_im, tsh_re, tsh_im);
    p_sh = 2.0 * mag2(k_re, k_im) * mag2(tsh_re, tsh_im) / (sinc * sinc)
           * 4.0 * BOLTZMANN * temperature / rsh;

    // LNA noise current at each bb node, uncorrelated from path to path
    cpar(rsh, 0.0, zsw_re, zsw_im, zext_re, zext_im);
    cdiv(gamma, 0.0, zext_re, zext_im, yext_re, yext_im);
    ytot_re = ybb_re + yext_re;
    ytot_im = ybb_im + yext_im;
    weight_sum = 4.0 + 8.0 * w_half * w_half;
    gain_path2 = mag2(ax_re, ax_im) * mag2(h_re, h_im)
                 / (2.0 * (1.0 + $sqrt(2.0) * w_half)) / (2.0 * (1.0 + $sqrt(2.0) * w_half));
    p_lna = weight_sum * gain_path2 * density(0, df) / (2.0 * mag2(ytot_re, ytot_im));

    // the overlap loss adds the thermal current of its conductance at the same nodes
    p_ov = weight_sum * gain_path2 * 4.0 * BOLTZMANN * temperature * overlap_re
           / (2.0 * mag2(ytot_re, ytot_im));

    // recombiner and trim, I and Q each with the I density
    p_rec = density(1, df);

    part_switch = p_sw / p_src;
    part_folding = p_sh / p_src;
    part_lna = p_lna / p_src;
    part_overlap = p_ov / p_src;
    part_recombiner = p_rec / p_src;
    nf_db = 10.0 * $log10(1.0 + part_switch + part_folding + part_lna + part_overlap + part_recombiner);
  endtask

  // Blocker power in dBm at which the gain at df falls by 1 dB, for a blocker at df_b.
  // A blocker of amplitude B on a stage with y = a1 x + a3 x^3 leaves a mean slope of
  // a1 + 1.5 a3 B^2, and the compressed slopes go through the same equations as the signal.
  real b1db_dbm;
  integer b1db_found;

  task automatic blocker_gain(input real df, input real df_b, input real p_dbm, output real drop_db);
    real e_b, bb_b, x_b, g0;
    real ax_re, ax_im;
    real scale_x, scale_fb, scale_rec;

    evaluate(df_b, 1.0, 1.0, 1.0);
    // EMF amplitude of the available power into 50 ohm
    e_b = $sqrt(8.0 * RS * 1.0e-3 * $pow(10.0, p_dbm / 10.0));
    pole(a0_x, fp_x, df_b, ax_re, ax_im);
    // out / EMF divided by the x-to-output gain gives x, and x / A gives bb
    x_b = $sqrt(mag2(out_re, out_im)) * e_b
          / (2.0 * (1.0 + $sqrt(2.0) * w_half) * g_rec) * $sqrt(1.0 + (df_b / f_out) * (df_b / f_out));
    bb_b = x_b / $sqrt(mag2(ax_re, ax_im));
    scale_x = 1.0 + 1.5 * lna_x_a3 / lna_x_a1 * bb_b * bb_b;
    scale_fb = 1.0 + 1.5 * lna_fb_a3 / lna_fb_a1 * bb_b * bb_b;
    // the pair sees paths k and k+4, so twice the x amplitude
    scale_rec = 1.0 + 1.5 * rec_a3 / rec_a1 * 4.0 * x_b * x_b;
    if (scale_x < 0.0) scale_x = 0.0;
    if (scale_fb < 0.0) scale_fb = 0.0;
    if (scale_rec < 0.0) scale_rec = 0.0;
    evaluate(df, 1.0, 1.0, 1.0);
    g0 = gain_db;
    evaluate(df, scale_x, scale_fb, scale_rec);
    drop_db = g0 - gain_db;
  endtask

  task automatic b1db(input real df, input real df_b);
    real lo, hi, mid, drop;
    integer k;
    lo = -40.0;
    hi = 30.0;
    blocker_gain(df, df_b, hi, drop);
    b1db_found = (drop >= 1.0);
    if (b1db_found) begin
      for (k = 0; k < 50; k = k + 1) begin
        mid = 0.5 * (lo + hi);
        blocker_gain(df, df_b, mid, drop);
        if (drop >= 1.0) hi = mid; else lo = mid;
      end
    end
    b1db_dbm = 0.5 * (lo + hi);
  endtask

  // Read "name value" lines; every parameter must be given exactly once
  localparam integer SCALARS = 22;
  localparam integer PARAMETERS = SCALARS + 3 * NOISE_POINTS;
  localparam integer NAME_CHARS = 16;
  integer given [0:PARAMETERS-1];

  // Store one parameter and return its index, or -1 for an unknown name
  function automatic integer set_parameter(input reg [8*NAME_CHARS-1:0] name, input real value);
    integer k;
    reg [7:0] digit;
    set_parameter = -1;
    case (name)
      "a0_fb": begin a0_fb = value; set_parameter = 0; end
      "fp_fb": begin fp_fb = value; set_parameter = 1; end
      "a0_x": begin a0_x = value; set_parameter = 2; end
      "fp_x": begin fp_x = value; set_parameter = 3; end
      "rf": begin rf = value; set_parameter = 4; end
      "rx": begin rx = value; set_parameter = 5; end
      "c_lna": begin c_lna = value; set_parameter = 6; end
      "c_bb": begin c_bb = value; set_parameter = 7; end
      "c_rf": begin c_rf = value; set_parameter = 8; end
      "rsw": begin rsw = value; set_parameter = 9; end
      "g_rec": begin g_rec = value; set_parameter = 10; end
      "w_half": begin w_half = value; set_parameter = 11; end
      "f_out": begin f_out = value; set_parameter = 12; end
      "lna_x_a1": begin lna_x_a1 = value; set_parameter = 13; end
      "lna_x_a3": begin lna_x_a3 = value; set_parameter = 14; end
      "lna_fb_a1": begin lna_fb_a1 = value; set_parameter = 15; end
      "lna_fb_a3": begin lna_fb_a3 = value; set_parameter = 16; end
      "rec_a1": begin rec_a1 = value; set_parameter = 17; end
      "rec_a3": begin rec_a3 = value; set_parameter = 18; end
      "temp_c": begin temp_c = value; set_parameter = 19; end
      "bank_y_re": begin bank_y_re = value; set_parameter = 20; end
      "bank_y_im": begin bank_y_im = value; set_parameter = 21; end
      default:
        for (k = 0; k < NOISE_POINTS; k = k + 1) begin
          digit = 8'd48 + k[7:0];
          if (name == {"noise_f", digit}) begin
            noise_f[k] = value;
            set_parameter = SCALARS + k;
          end else if (name == {"noise_lna", digit}) begin
            noise_lna[k] = value;
            set_parameter = SCALARS + NOISE_POINTS + k;
          end else if (name == {"noise_rec", digit}) begin
            noise_rec[k] = value;
            set_parameter = SCALARS + 2 * NOISE_POINTS + k;
          end
        end
    endcase
  endfunction

  task automatic read_parameters(input string path);
    integer handle, count, k, index;
    reg [8*NAME_CHARS-1:0] name;
    real value;
    for (k = 0; k < PARAMETERS; k = k + 1) given[k] = 0;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      $display("error: cannot open parameter file %s", path);
      $fatal(1);
    end
    while (!$feof(handle)) begin
      count = $fscanf(handle, "%s %f\n", name, value);
      if (count == 2) begin
        index = set_parameter(name, value);
        if (index < 0) begin
          $display("error: unknown parameter %0s", name);
          $fatal(1);
        end
        if (given[index] != 0) begin
          $display("error: parameter %0s given twice", name);
          $fatal(1);
        end
        given[index] = 1;
      end else if (count != -1) begin
        $display("error: unreadable line in %s", path);
        $fatal(1);
      end
    end
    $fclose(handle);
    for (k = 0; k < PARAMETERS; k = k + 1)
      if (given[k] == 0) begin
        $display("error: parameter %0d of %0d missing from %s", k, PARAMETERS, path);
        $fatal(1);
      end
  endtask

  // Admittance that one bb node sees through the ideal bank at the LO: gamma / (Rsh || (Rsw + RS || C_rf))
  task automatic ideal_bank(output real y_re, output real y_im);
    real zs_re, zs_im, z_re, z_im;
    cdiv(RS, 0.0, 1.0, 2.0 * PI * F_LO * c_rf * RS, zs_re, zs_im);
    cpar(rsh, 0.0, rsw + zs_re, zs_im, z_re, z_im);
    cdiv(gamma, 0.0, z_re, z_im, y_re, y_im);
  endtask

  // Sweep, blocker and noise curves, then the figures
  initial begin
    string params, prefix;
    integer csv, k, side;
    real df, g5, g20, s11_5, g5_low, g20_low, s11_low, nf5, bank_re, bank_im;
    real parts5[0:4];

    if (!$value$plusargs("params=%s", params)) begin
      $display("error: +params=FILE missing");
      $fatal(1);
    end
    if (!$value$plusargs("out=%s", prefix)) prefix = "model";
    if ($test$plusargs("rx_sign_plus")) rx_sign = 1;
    read_parameters(params);

    gamma = N / (PI * PI) * $sin(PI / N) * $sin(PI / N);
    sinc = $sin(PI / N) / (PI / N);
    rsh = N * gamma / (1.0 - N * gamma) * (RS + rsw);
    ideal_bank(bank_re, bank_im);
    overlap_re = bank_y_re - bank_re;
    overlap_im = bank_y_im - bank_im;
    $display("model_overlap_ohm = %.2f", 1.0 / overlap_re);

    // gain and S11 from 1 to 60 MHz on both sides of the LO
    csv = $fopen({prefix, "_sweep.csv"}, "w");
    $fdisplay(csv, "offset_mhz,gain_db,s11_db,zin_re_ohm,zin_im_ohm");
    for (side = -1; side <= 1; side = side + 2)
      for (k = 0; k <= 118; k = k + 1) begin
        df = (side < 0) ? -(60.0e6 - k * 0.5e6) : 1.0e6 + k * 0.5e6;
        evaluate(df, 1.0, 1.0, 1.0);
        $fdisplay(csv, "%.2f,%.4f,%.4f,%.3f,%.3f", df / 1.0e6, gain_db, s11_db, zin_re, zin_im);
      end
    $fclose(csv);

    // B1dB against blocker offset, gain at +5 MHz
    csv = $fopen({prefix, "_b1db.csv"}, "w");
    $fdisplay(csv, "blocker_offset_mhz,b1db_dbm");
    for (k = 0; k <= 14; k = k + 1) begin
      b1db(5.0e6, 50.0e6 + k * 25.0e6);
      if (b1db_found) $fdisplay(csv, "%.1f,%.3f", 50.0 + k * 25.0, b1db_dbm);
      else $fdisplay(csv, "%.1f,", 50.0 + k * 25.0);
    end
    $fclose(csv);

    // noise figure estimate against offset
    csv = $fopen({prefix, "_nf_estimate.csv"}, "w");
    $fdisplay(csv, "offset_mhz,nf_estimate_db");
    for (k = 0; k <= 59; k = k + 1) begin
      evaluate(1.0e6 + k * 1.0e6, 1.0, 1.0, 1.0);
      $fdisplay(csv, "%.1f,%.3f", 1.0 + k, nf_db);
    end
    $fclose(csv);

    // figures
    evaluate(5.0e6, 1.0, 1.0, 1.0);
    g5 = gain_db;
    s11_5 = s11_db;
    nf5 = nf_db;
    parts5[0] = part_switch;
    parts5[1] = part_folding;
    parts5[2] = part_lna;
    parts5[3] = part_overlap;
    parts5[4] = part_recombiner;
    evaluate(20.0e6, 1.0, 1.0, 1.0);
    g20 = gain_db;
    evaluate(-5.0e6, 1.0, 1.0, 1.0);
    g5_low = gain_db;
    s11_low = s11_db;
    evaluate(-20.0e6, 1.0, 1.0, 1.0);
    g20_low = gain_db;
    $display("model_gain_5mhz_db = %.4f", g5);
    $display("model_gain_20mhz_rel_db = %.4f", g20 - g5);
    $display("model_gain_lsb_5mhz_db = %.4f", g5_low);
    $display("model_gain_lsb_20mhz_rel_db = %.4f", g20_low - g5_low);
    $display("model_s11_5mhz_db = %.4f", s11_5);
    $display("model_s11_lsb_5mhz_db = %.4f", s11_low);

    // match at the channel edges and at the next aim
    evaluate(10.0e6, 1.0, 1.0, 1.0);
    $display("model_s11_10mhz_db = %.4f", s11_db);
    evaluate(-10.0e6, 1.0, 1.0, 1.0);
    $display("model_s11_lsb_10mhz_db = %.4f", s11_db);
    evaluate(20.0e6, 1.0, 1.0, 1.0);
    $display("model_s11_20mhz_db = %.4f", s11_db);
    evaluate(-20.0e6, 1.0, 1.0, 1.0);
    $display("model_s11_lsb_20mhz_db = %.4f", s11_db);

    evaluate(200.0e6, 1.0, 1.0, 1.0);
    $display("model_reflection_200mhz_db = %.4f", s11_db);
    $display("model_nf_estimate_5mhz_db = %.4f", nf5);
    $display("model_nf_factor_5mhz = %.6f", $pow(10.0, nf5 / 10.0));
    $display("model_nf_switch_5mhz = %.6f", parts5[0]);
    $display("model_nf_folding_5mhz = %.6f", parts5[1]);
    $display("model_nf_lna_5mhz = %.6f", parts5[2]);
    $display("model_nf_overlap_5mhz = %.6f", parts5[3]);
    $display("model_nf_recombiner_5mhz = %.6f", parts5[4]);
    b1db(5.0e6, 200.0e6);
    if (b1db_found) $display("model_b1db_200mhz_dbm = %.3f", b1db_dbm);
    else $display("model: no 1 dB compression up to 30 dBm at 200 MHz");
    $finish;
  end

endmodule
