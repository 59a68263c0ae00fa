// Jujcap real-number model

module jujcap_model;

  localparam int STAGES = 8;
  localparam real KT = 1.380649e-23 * 300.15;

  // references and array
  real vrt = 0.27;
  real vrb = 0.10;
  real cu = 296e-15;
  real share_e [2][2][STAGES];     // path, side, stage k: a_k = 1/2 + e_k for the pair (k-1, k)
  real a_out [2];                  // output recursion, per path
  real residue;                    // exp(-t_share / tau), per share
  real kick0 [2][2];               // hand-over step on the output node, per path and side (V)
  real kick1 [2][2];               // its slope with the unit's level (V/V)

  // driver
  real gain = 1.0;
  real h3;                         // out = gain (d + h3 d^3), d the differential input

  // noise and mismatch
  real sigma_cu;                   // relative unit mismatch (0: none)
  bit kt_noise;
  integer seed = 1;
  real delta [2][2][-1:STAGES-1];  // each unit's own relative error

  // state of the output nodes, per side
  real y [2];

  function automatic real gauss();
    return $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // Read "name path side stage value" lines; unused indices are 0.
  task automatic read_params(input string file);
    integer fd, got, p, s, k;
    reg [8*16-1:0] name;
    real value;
    fd = $fopen(file, "r");
    if (fd == 0) begin
      $display("model: cannot open %s", file);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      got = $fscanf(fd, "%s %d %d %d %f\n", name, p, s, k, value);
      if (got != 5) continue;
      case (name)
        "vrt":      vrt = value;
        "vrb":      vrb = value;
        "cu":       cu = value;
        "share_e":  share_e[p][s][k] = value;
        "a_out":    a_out[p] = value;
        "residue":  residue = value;
        "kick0":    kick0[p][s] = value;
        "kick1":    kick1[p][s] = value;
        "gain":     gain = value;
        "h3":       h3 = value;
        default: begin
          $display("model: unknown parameter %s", name);
          $fatal(1);
        end
      endcase
    end
    $fclose(fd);
  endtask

  // One side of one path: the word's bits enter at the LSB stage and the partial sum moves up.
  function automatic real pipeline(input int code, input int path, input int side);
    real s, s_prev, a, v_bit, v_unit;
    bit b;

    // stage -1 starts every word at VRB
    s = vrb;
    if (kt_noise) s += gauss() * $sqrt(KT / cu);

    for (int k = 0; k < STAGES; k++) begin
      b = code[k] ^ side;
      v_bit = b ? vrt : vrb;
      if (kt_noise) v_bit += gauss() * $sqrt(KT / cu);

      // ratio of the pair, with the units' own mismatch
      a = 0.5 + share_e[path][side][k] + (delta[path][side][k-1] - delta[path][side][k]) / 4;

      // share, then what the switch leaves unsettled on stage k's unit
      s_prev = s;
      s = a * s_prev + (1 - a) * v_bit;
      v_unit = s + residue * (1 - a) * (v_bit - s_prev);
      if (kt_noise) v_unit += gauss() * $sqrt(KT / (2 * cu));
      s = v_unit;
    end
    return s;
  endfunction

  // Output node of one side: y[n] = a x[n] + (1-a) y[n-1], plus the hand-over step.
  function automatic real output_node(input real x, input int path, input int side);
    real a;
    a = a_out[path];
    y[side] = a * x + (1 - a) * y[side] + kick0[path][side] + kick1[path][side] * x;
    if (kt_noise) y[side] += gauss() * $sqrt(KT / (cu / a));
    return y[side];
  endfunction

  function automatic real driver(input real d);
    return gain * (d + h3 * d * d * d);
  endfunction

  initial begin
    string params, codes_file, out_file;
    integer fin, fout, code, n, path;
    real xp, xn, yp, yn;

    if (!$value$plusargs("params=%s", params) || !$value$plusargs("codes=%s", codes_file)
        || !$value$plusargs("out=%s", out_file)) begin
      $display("model: needs +params=FILE +codes=FILE +out=FILE");
      $fatal(1);
    end
    void'($value$plusargs("seed=%d", seed));
    if (!$value$plusargs("mismatch=%f", sigma_cu)) sigma_cu = 0;
    kt_noise = $test$plusargs("noise");
    read_params(params);

    // draw every unit's mismatch once
    foreach (delta[p, s, k]) delta[p][s][k] = sigma_cu * gauss();

    // start the output nodes at mid-scale
    y[0] = (vrt + vrb) / 2;
    y[1] = y[0];

    fin = $fopen(codes_file, "r");
    fout = $fopen(out_file, "w");
    if (fin == 0 || fout == 0) begin
      $display("model: cannot open %s or %s", codes_file, out_file);
      $fatal(1);
    end

    // even words take path A, odd words path B
    n = 0;
    while ($fscanf(fin, "%d\n", code) == 1) begin
      path = n % 2;
      xp = pipeline(code, path, 0);
      xn = pipeline(code, path, 1);
      yp = output_node(xp, path, 0);
      yn = output_node(xn, path, 1);
      $fdisplay(fout, "%0d %0d %.12e", n, code, driver(yp - yn));
      n++;
    end
    $fclose(fin);
    $fclose(fout);
    $display("model: %0d words", n);
    $finish;
  end

endmodule
