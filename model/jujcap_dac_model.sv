// Jujcap clocked model
`timescale 1ns/1ps

module jujcap_dac_model (
  input  logic       clk,    // CKD
  input  logic [7:0] d,      // bit lines from the deskew register
  output real        out     // differential output, one word a period; NaN for a word whose bit moved
);

  `include "jujcap_equations.svh"

  localparam int LATENCY = 6;

  // half period of each stage's share after the rising edge that samples its word
  function automatic int share_half(input int k);
    return (k == 7) ? 10 : k + 2;
  endfunction

  int edge_count = -1;
  realtime last_edge = 0, quarter = 0;
  real partial [2][2][-1:STAGES-1];  // path, side, stage
  bit opening [STAGES];              // each stage's bit at the start of its window
  bit moved [0:2*LATENCY-1];         // per word number, modulo
  real word_out [0:2*LATENCY-1];

  initial begin
    string params;
    if ($value$plusargs("params=%s", params)) read_params(params);
    y[0] = (vrt + vrb) / 2;
    y[1] = y[0];
    out = 0.0;
  end

  // count half periods from the first rising edge
  always @(posedge clk) if (edge_count < 0) edge_count <= 0;
  always @(clk) if (edge_count >= 0) edge_count <= edge_count + 1;

  // Each stage reads its bit a quarter period into the register's window for it and again a quarter
  // period into the window's second half, and shares there; a bit that moved in between voids the word.
  always @(clk) begin
    int e, n, path;
    e = (edge_count >= 0) ? edge_count + 1 : (clk ? 0 : -1);
    if (e > 0) quarter = ($realtime - last_edge) / 2;
    last_edge = $realtime;
    if (e >= 0) begin
      if (e % 2 == 0 && e / 2 >= LATENCY) out = word_out[(e / 2 - LATENCY) % (2 * LATENCY)];
      #(quarter);

      // stage -1 of word n starts at the rising edge that samples it
      if (e % 2 == 0) begin
        path = (e / 2) % 2;
        for (int side = 0; side < 2; side++) partial[path][side][-1] = first_level();
        moved[(e / 2) % (2 * LATENCY)] = 0;
      end

      for (int k = 0; k < STAGES; k++) begin
        if (e >= share_half(k) - 1 && (e - share_half(k) + 1) % 2 == 0) opening[k] = d[k];
        if (e >= share_half(k) && (e - share_half(k)) % 2 == 0) begin
          n = (e - share_half(k)) / 2;
          path = n % 2;
          if (d[k] !== opening[k]) moved[n % (2 * LATENCY)] = 1;
          for (int side = 0; side < 2; side++)
            partial[path][side][k] = stage(k, path, side, partial[path][side][k-1], d[k]);
        end
      end

      // stage 7 shares with the output node; the word appears LATENCY periods after its edge
      if (e >= share_half(7) && (e - share_half(7)) % 2 == 0) begin
        n = (e - share_half(7)) / 2;
        path = n % 2;
        word_out[n % (2 * LATENCY)] = driver(output_node(partial[path][0][7], path, 0)
                                             - output_node(partial[path][1][7], path, 1));
        if (moved[n % (2 * LATENCY)]) word_out[n % (2 * LATENCY)] = 0.0 / 0.0;
      end
    end
  end

endmodule
