// Jujcap deskew register

module jujcap_deskew (
  input  logic       clk,     // CKD, in phase with CLK
  input  logic       rst_n,   // RSTN, sampled like din
  input  logic [7:0] din,     // offset binary
  output logic [7:0] d        // bit line of stage k
);
  localparam logic [7:0] MID = 8'h80;

  logic [7:0] sampled;
  logic       rst_n_q;

  // input register, reset to mid-scale
  always_ff @(posedge clk)
    if (!rst_n) sampled <= MID;
    else        sampled <= din;

  // RSTN may move anywhere between rising edges, so the falling-edge registers take it retimed, and
  // their outputs are held at mid-scale from the rising edge that samples it low.
  always_ff @(posedge clk) rst_n_q <= rst_n;

  for (genvar k = 0; k < 8; k++) begin : g_bit
    localparam int HALVES = (k == 7) ? 9 : k + 1;
    localparam int WHOLE  = HALVES / 2;
    localparam bit HALF   = (HALVES % 2) == 1;

    logic chain [0:WHOLE];
    assign chain[0] = sampled[k];

    // whole periods
    for (genvar j = 1; j <= WHOLE; j++) begin : g_period
      always_ff @(posedge clk)
        if (!rst_n) chain[j] <= MID[k];
        else        chain[j] <= chain[j-1];
    end

    // last half period
    if (HALF) begin : g_half
      logic late;
      always_ff @(negedge clk)
        if (!rst_n_q) late <= MID[k];
        else          late <= chain[WHOLE];
      assign d[k] = rst_n_q ? late : MID[k];
    end else begin : g_whole
      assign d[k] = chain[WHOLE];
    end
  end
endmodule
