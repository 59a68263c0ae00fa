// Jujcap model equations

  localparam int STAGES = 8;
  localparam real KT = 1.380649e-23 * 300.15;

  // references and array
  real vrt = 0.27;
  real vrb = 0.10;
  real cu = 296e-15;
  real share_e [2][2][STAGES];     // path, side, stage k: a_k = 1/2 + e_k for the pair (k-1, k)
  real a_out [2] = '{1.0, 1.0};    // output recursion, per path
  real residue = 0.0;              // exp(-t_share / tau), per share
  real kick0 [2][2];               // hand-over step on the output node, per path and side (V)
  real kick1 [2][2];               // its slope with the unit's level (V/V)

  // driver
  real gain = 1.0;
  real h3 = 0.0;                   // out = gain (d + h3 d^3), d the differential input

  // noise and mismatch
  real sigma_cu = 0.0;             // relative unit mismatch (0: none)
  bit kt_noise = 0;
  integer seed = 1;
  real delta [2][2][-1:STAGES-1];  // each unit's own relative error

  // output nodes, per side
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

  // draw every unit's mismatch once
  task automatic draw_mismatch();
    foreach (delta[p, s, k]) delta[p][s][k] = sigma_cu * gauss();
  endtask

  // Stage -1 starts every word at VRB.
  function automatic real first_level();
    real s;
    s = vrb;
    if (kt_noise) s += gauss() * $sqrt(KT / cu);
    return s;
  endfunction

  // Stage k of one path and side: its bit's level shares with the partial sum from stage k-1.
  function automatic real stage(input int k, input int path, input int side, input real s_prev, input bit b);
    real a, v_bit, s;
    v_bit = (b ^ side) ? vrt : vrb;
    if (kt_noise) v_bit += gauss() * $sqrt(KT / cu);

    // ratio of the pair, with the units' own mismatch
    a = 0.5 + share_e[path][side][k] + (delta[path][side][k-1] - delta[path][side][k]) / 4;

    // share, then what the switch leaves unsettled on stage k's unit
    s = a * s_prev + (1 - a) * v_bit;
    s = s + residue * (1 - a) * (v_bit - s_prev);
    if (kt_noise) s += gauss() * $sqrt(KT / (2 * cu));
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
