// Jujcap deskew register

// Bit k of the word sampled at rising edge n reaches stage k's bit line h(k) half periods later,
// h(k) = k + 1 for k = 0..6 and h(7) = 9: a chain of rising-edge registers, one per whole period,
// ended by a falling-edge register where h(k) is odd.
// The reset is synchronous and loads mid-scale 0x80 into every register, falling-edge ones included.
// RSTN moves anywhere between rising edges, so the falling-edge registers take it retimed by a
// rising-edge register, and their outputs are held at mid-scale from the rising edge that samples it low:
// every output is known within a period of rst_n falling.
module jujcap_deskew (
  input  logic       clk,     // CKD from the clock generator, in phase with the CLK pin
  input  logic       rst_n,   // RSTN pin, sampled like din
  input  logic [7:0] din,     // offset binary, sampled on the rising edge
  output logic [7:0] d        // d[k]: bit line of pipeline stage k
);
  localparam logic [7:0] MID = 8'h80;

  logic [7:0] sampled;
  logic       rst_n_q;

  always_ff @(posedge clk)
    if (!rst_n) sampled <= MID;
    else        sampled <= din;

  // reset retimed for the falling edge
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
