// Jujcap real-number model

module jujcap_model;

  `include "jujcap_equations.svh"

  // One side of one path: the word's bits enter at the LSB stage and the partial sum moves up.
  function automatic real pipeline(input int code, input int path, input int side);
    real s;
    s = first_level();
    for (int k = 0; k < STAGES; k++) s = stage(k, path, side, s, code[k]);
    return s;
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
    draw_mismatch();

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
